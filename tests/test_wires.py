import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools" / "crossings"))

import wires  # noqa: E402

CASE = Path(__file__).parent / "cases" / "wires"


def deck(tmp_path, output, scale=None):
    text = ["two leaves around an array, then a strip",
            f".include {CASE / 'ip' / 'leaf.sp'}",
            f".include {CASE / 'ip' / 'bank.sp'}",
            f".include {CASE / 'array.spice'}",
            f".include {CASE / 'column_strip.spice'}",
            f".include {output}",
            "v1 a 0 pwl(0 0 1n 1)",
            "xbank a b 0 bank"]
    if scale is not None:
        text += [f".param wire_scale={scale}", ".tran 5p 30n",
                 ".control", "run", "meas tran t_out when v(b)=0.5 rise=1",
                 "meas tran t_far when v(xbank.far)=0.5 rise=1",
                 "meas tran t_tail when v(xbank.tail)=0.5 rise=1", ".endc"]
    path = tmp_path / "bench.sp"
    path.write_text("\n".join(text + [".end"]) + "\n")
    return path


def generate(tmp_path, ip=CASE / "ip", strip=CASE / "column_strip.spice"):
    output = tmp_path / "wire_caps.sp"
    bench = deck(tmp_path, output)
    found = wires.wire_capacitors(bench, CASE / "array.spice", strip, output, ip)
    wires.write(found, bench, CASE / "array.spice", strip, output)
    return found, output


def copy_strip(tmp_path, old, new):
    strip = tmp_path / "column_strip.spice"
    strip.write_text((CASE / "column_strip.spice").read_text().replace(old, new))
    return strip


def test_capacitors_on_their_flat_nets(tmp_path):
    found, _ = generate(tmp_path)
    ends = sorted((first, second, round(value * 1e15, 6))
                  for group, _, first, second, value in found if group not in wires.LEFT_OUT)
    # the bank's own wire on out and the bitline's ground capacitor share their ends
    assert ends == [("b", "0", 500.0), ("b", "0", 800.0), ("xbank.far", "0", 400.0),
                    ("xbank.n1", "0", 1000.0), ("xbank.n1", "b", 200.0), ("xbank.xfar.mid", "0", 1000.0),
                    ("xbank.xnear.mid", "0", 2000.0), ("xbank.xstrip.mid", "0", 600.0),
                    ("xbank.xstrip.mid", "xbank.tail", 100.0)]
    # a net that is no wire of the array keeps its capacitance
    assert not any("inner" in first + second for _, _, first, second, _ in found)
    # the extraction replaces the strip's schematic, with its own estimate
    assert not any("xcol" in first + second for _, _, first, second, _ in found)


def test_floating_nets_are_counted_and_left_out(tmp_path):
    found, output = generate(tmp_path)
    groups = sorted((group, first, second) for group, _, first, second, _ in found if "strip" in group)
    assert groups == [(wires.STRIP_WIRE, "xbank.far", "0"), (wires.STRIP_WIRE, "xbank.xstrip.mid", "0"),
                      (wires.STRIP_WIRE, "xbank.xstrip.mid", "xbank.tail"),
                      (wires.FLOATING, "xbank.xstrip.mid", "xbank.xstrip.net_1_5_2_25"),
                      (wires.FLOATING, "xbank.xstrip.net_1_5_2_25", "0")]
    text = output.read_text()
    assert "* column strip floating net: 2, 500.000, left out\n" in text
    assert "* column strip: 3, 1100.000\n" in text
    assert "net_1_5_2_25" not in "".join(line for line in text.splitlines() if not line.startswith("*"))


def test_floating_net_needs_no_tie(tmp_path):
    found, _ = generate(tmp_path, strip=copy_strip(tmp_path, "Rfloat0 net_1_5_2_25 0 1e15\n", ""))
    assert sum(group == wires.FLOATING for group, *_ in found) == 2


def test_net_that_a_device_uses_is_a_wire(tmp_path):
    found, _ = generate(tmp_path, strip=copy_strip(tmp_path, "R1 mid out", "R1 net_1_5_2_25 out"))
    assert not any(group == wires.FLOATING for group, *_ in found)
    assert sum(group == wires.STRIP_WIRE for group, *_ in found) == 5


def test_include_scales_by_parameter(tmp_path):
    _, output = generate(tmp_path)
    lines = [line for line in output.read_text().splitlines() if not line.startswith("*")]
    assert lines[0].startswith("cwire0 ") and all("{(wire_scale-1)*" in line for line in lines)
    assert len(lines) == 9


def measure(path):
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(t_\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    if result.returncode or len(figures) != 3:
        raise AssertionError(f"ngspice failed: {result.stdout}{result.stderr}")
    return {name: float(value) for name, value in figures.items()}


def test_ngspice_sees_the_scaled_wires(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    _, output = generate(tmp_path)
    scaled = measure(deck(tmp_path, output, 0.85))

    # the same circuit with every wire capacitor written at 0.85 of its value
    reference = tmp_path / "reference"
    reference.mkdir()
    (reference / "leaf.sp").write_text((CASE / "ip" / "leaf.sp").read_text())
    (reference / "bank.sp").write_text((CASE / "ip" / "bank.sp").read_text()
                                       .replace("wire=2p", "wire=1.7p").replace("leaf\n", "leaf wire=0.85p\n")
                                       .replace("0.5p", "0.425p"))
    (reference / "array.spice").write_text((CASE / "array.spice").read_text()
                                           .replace("Cw0 wl0 vss 1e-12", "Cw0 wl0 vss 0.85e-12")
                                           .replace("0.8e-12", "0.68e-12").replace("2e-13", "1.7e-13"))
    # the strip's capacitors on its floating net stay as they are
    (reference / "column_strip.spice").write_text((CASE / "column_strip.spice").read_text()
                                                  .replace("0.4e-12", "0.34e-12").replace("0.6e-12", "0.51e-12")
                                                  .replace("mid out 1e-13", "mid out 0.85e-13"))
    text = (tmp_path / "bench.sp").read_text().replace(str(CASE / "ip"), str(reference))
    text = text.replace(str(CASE / "array.spice"), str(reference / "array.spice"))
    text = text.replace(str(CASE / "column_strip.spice"), str(reference / "column_strip.spice"))
    text = text.replace(f".include {output}\n", "")
    (reference / "bench.sp").write_text(text)
    expected = measure(reference / "bench.sp")

    unscaled = measure(deck(tmp_path, output, 1))
    assert unscaled["t_far"] > expected["t_far"] * 1.1
    assert unscaled["t_tail"] - unscaled["t_far"] > (expected["t_tail"] - expected["t_far"]) * 1.1
    assert scaled == pytest.approx(expected, rel=1e-3)


def test_instance_of_an_unknown_cell_fails(tmp_path):
    ip = tmp_path / "ip"
    shutil.copytree(CASE / "ip", ip)
    (ip / "bank.sp").write_text((ip / "bank.sp").read_text().replace("xfar out far vss leaf",
                                                                     "xfar out far vss leaf_typo"))
    output = tmp_path / "wire_caps.sp"
    with pytest.raises(wires.WireError, match="leaf_typo"):
        wires.wire_capacitors(deck(tmp_path, output), CASE / "array.spice", CASE / "column_strip.spice",
                              output, ip)


def test_unread_capacitor_fails(tmp_path):
    ip = tmp_path / "ip"
    shutil.copytree(CASE / "ip", ip)
    (ip / "bank.sp").write_text((ip / "bank.sp").read_text().replace("cout out vss 0.5p",
                                                                     "cout out vss 0.5p ic=0"))
    output = tmp_path / "wire_caps.sp"
    with pytest.raises(wires.WireError, match="unread capacitor"):
        wires.wire_capacitors(deck(tmp_path, output), CASE / "array.spice", CASE / "column_strip.spice",
                              output, ip)


def test_missing_extracted_array_fails(tmp_path):
    output = tmp_path / "wire_caps.sp"
    empty = tmp_path / "array.spice"
    empty.write_text("* nothing extracted\n")
    with pytest.raises(wires.WireError, match="no subcircuit array"):
        wires.wire_capacitors(deck(tmp_path, output), empty, CASE / "column_strip.spice", output, CASE / "ip")


def test_missing_extracted_strip_fails(tmp_path):
    output = tmp_path / "wire_caps.sp"
    empty = tmp_path / "column_strip.spice"
    empty.write_text("* nothing extracted\n")
    with pytest.raises(wires.WireError, match="no subcircuit column_strip"):
        wires.wire_capacitors(deck(tmp_path, output), CASE / "array.spice", empty, output, CASE / "ip")


def test_strip_outside_the_deck_fails(tmp_path):
    ip = tmp_path / "ip"
    shutil.copytree(CASE / "ip", ip)
    (ip / "bank.sp").write_text((ip / "bank.sp").read_text().replace("xstrip far tail vss column_strip\n", ""))
    with pytest.raises(wires.WireError, match="no capacitor of the extracted column_strip"):
        generate(tmp_path, ip=ip)


@pytest.mark.parametrize("old, new", [("Cw1 mid vss", "Cw1 midd vss"), ("Cw3 mid net", "Cw3 midd net"),
                                      ("Cw4 net_1_5_2_25 vss", "Cw4 net_1_5_2_25 vsss")])
def test_strip_capacitor_on_an_unused_node_fails(tmp_path, old, new):
    with pytest.raises(wires.WireError, match="ends on (midd|vsss), which no device of column_strip uses"):
        generate(tmp_path, strip=copy_strip(tmp_path, old, new))


@pytest.mark.parametrize("text, value", [("3f", 3e-15), ("{wire}", 6e-15), ("{2*wire+1f}", 13e-15),
                                         ("1.5e-13", 1.5e-13), ("2meg", 2e6)])
def test_values(text, value):
    assert wires.evaluate(text, {"wire": 6e-15}) == pytest.approx(value)


def test_include_keeps_the_case_of_its_file(tmp_path):
    deck = tmp_path / "Deck.sp"
    deck.write_text("title\n.INCLUDE /Work/Clone/ip/Leaf.sp\n.inc\t'Ip/Bank.sp'\nXBank A B 0 Bank W=2U\n")
    assert wires.logical_lines(deck)[1:] == [".include /Work/Clone/ip/Leaf.sp", ".inc 'Ip/Bank.sp'",
                                              "xbank a b 0 bank w=2u"]


def test_unknown_parameter_fails():
    with pytest.raises(wires.WireError):
        wires.evaluate("{load}", {"wire": 1e-15})


def test_wire_bench_is_read_fast_with_the_capacitors():
    benches = Path(__file__).parent.parent / "benches"
    plain = (benches / "read_fast.sp").read_text().splitlines()
    scaled = (benches / "read_fast_wires.sp").read_text().splitlines()
    assert scaled[0].startswith(plain[0])
    assert [line for line in scaled[1:] if line != ".include build/crossings/wires/wire_caps.sp"] == plain[1:]
    assert len(scaled) == len(plain) + 1
