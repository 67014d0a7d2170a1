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
    text = ["two leaves around an array",
            f".include {CASE / 'ip' / 'leaf.sp'}",
            f".include {CASE / 'ip' / 'bank.sp'}",
            f".include {CASE / 'array.spice'}",
            f".include {output}",
            "v1 a 0 pwl(0 0 1n 1)",
            "xbank a b 0 bank"]
    if scale is not None:
        text += [f".param wire_scale={scale}", ".tran 5p 30n",
                 ".control", "run", "meas tran t_out when v(b)=0.5 rise=1",
                 "meas tran t_far when v(xbank.far)=0.5 rise=1", ".endc"]
    path = tmp_path / "bench.sp"
    path.write_text("\n".join(text + [".end"]) + "\n")
    return path


def generate(tmp_path):
    output = tmp_path / "wire_caps.sp"
    bench = deck(tmp_path, output)
    found = wires.wire_capacitors(bench, CASE / "array.spice", output, CASE / "ip")
    wires.write(found, bench, CASE / "array.spice", output)
    return found, output


def test_capacitors_on_their_flat_nets(tmp_path):
    found, _ = generate(tmp_path)
    ends = sorted((first, second, round(value * 1e15, 6)) for _, _, first, second, value in found)
    # the bank's own wire on out and the bitline's ground capacitor share their ends
    assert ends == [("b", "0", 500.0), ("b", "0", 800.0), ("xbank.n1", "0", 1000.0),
                    ("xbank.n1", "b", 200.0), ("xbank.xfar.mid", "0", 1000.0),
                    ("xbank.xnear.mid", "0", 2000.0)]
    # a net that is no wire of the array keeps its capacitance
    assert not any("inner" in first + second for _, _, first, second, _ in found)


def test_include_scales_by_parameter(tmp_path):
    _, output = generate(tmp_path)
    lines = [line for line in output.read_text().splitlines() if not line.startswith("*")]
    assert lines[0].startswith("cwire0 ") and all("{(wire_scale-1)*" in line for line in lines)
    assert len(lines) == 6


def measure(path):
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(t_\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    if result.returncode or len(figures) != 2:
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
    text = (tmp_path / "bench.sp").read_text().replace(str(CASE / "ip"), str(reference))
    text = text.replace(str(CASE / "array.spice"), str(reference / "array.spice"))
    text = text.replace(f".include {output}\n", "")
    (reference / "bench.sp").write_text(text)
    expected = measure(reference / "bench.sp")

    unscaled = measure(deck(tmp_path, output, 1))
    assert unscaled["t_far"] > expected["t_far"] * 1.1
    assert scaled == pytest.approx(expected, rel=1e-3)


def test_instance_of_an_unknown_cell_fails(tmp_path):
    ip = tmp_path / "ip"
    shutil.copytree(CASE / "ip", ip)
    (ip / "bank.sp").write_text((ip / "bank.sp").read_text().replace("xfar out far vss leaf",
                                                                     "xfar out far vss leaf_typo"))
    output = tmp_path / "wire_caps.sp"
    with pytest.raises(wires.WireError, match="leaf_typo"):
        wires.wire_capacitors(deck(tmp_path, output), CASE / "array.spice", output, ip)


def test_unread_capacitor_fails(tmp_path):
    ip = tmp_path / "ip"
    shutil.copytree(CASE / "ip", ip)
    (ip / "bank.sp").write_text((ip / "bank.sp").read_text().replace("cout out vss 0.5p",
                                                                     "cout out vss 0.5p ic=0"))
    output = tmp_path / "wire_caps.sp"
    with pytest.raises(wires.WireError, match="unread capacitor"):
        wires.wire_capacitors(deck(tmp_path, output), CASE / "array.spice", output, ip)


def test_missing_extracted_array_fails(tmp_path):
    output = tmp_path / "wire_caps.sp"
    empty = tmp_path / "array.spice"
    empty.write_text("* nothing extracted\n")
    with pytest.raises(wires.WireError, match="no subcircuit array"):
        wires.wire_capacitors(deck(tmp_path, output), empty, output, CASE / "ip")


@pytest.mark.parametrize("text, value", [("3f", 3e-15), ("{wire}", 6e-15), ("{2*wire+1f}", 13e-15),
                                         ("1.5e-13", 1.5e-13), ("2meg", 2e6)])
def test_values(text, value):
    assert wires.evaluate(text, {"wire": 6e-15}) == pytest.approx(value)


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
