from pathlib import Path

import numpy as np
import pytest

from obeline import pattern
from obeline.sequence import BENCHES, BITS, WORDS

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.8
STEP_NS = 0.01


def ramp(time, at, start, stop, width=0.05):
    """A level that moves from start to stop, centred on at."""
    return start + (stop - start) * np.clip((time - at) / width + 0.5, 0.0, 1.0)


def synthetic(bench, access_ns=None, sense_ns=1.0, wordline_ns=0.6, differential=0.3,
              swap=False, wrong=None, glitch=None, late_sae=None, no_sae=None):
    """Waveforms of an ideal macro running bench, with known delays.

    access_ns maps an access index to its clock-to-q time (default 2 ns); wrong = (access, bit)
    leaves one bit at its old value; glitch = (access, bit) pulses one q bit inside that access;
    late_sae = access holds sense enable until 0.5 ns after the next clock edge; no_sae = access
    never raises sense enable."""
    access_ns = access_ns or {}
    period = bench.period_ns
    stop = (len(bench.accesses) + 1) * period
    time = np.arange(0.0, stop + STEP_NS / 2, STEP_NS)
    columns = {"vdd": np.full_like(time, SUPPLY), "clk": np.zeros_like(time)}
    for index in range(len(bench.accesses)):
        edge = (index + 1) * period
        columns["clk"] += ramp(time, edge, 0, SUPPLY) - ramp(time, edge + period / 2, 0, SUPPLY)

    expected = bench.expected_q()
    for bit in range(BITS):
        held = (bench.start_q or 0) >> bit & 1
        level = np.full_like(time, SUPPLY * held)
        for index, access in enumerate(bench.accesses):
            want = held if expected[index] is None else expected[index] >> bit & 1
            if wrong == (index, bit):
                want = held
            if want != held:
                edge = (index + 1) * period + access_ns.get(index, 2.0)
                level = np.where(time >= edge - 0.025, ramp(time, edge, held * SUPPLY, want * SUPPLY), level)
            if glitch == (index, bit):
                edge = (index + 1) * period + 3.0
                pulse = ramp(time, edge, 0, SUPPLY) - ramp(time, edge + 0.5, 0, SUPPLY)
                level = level + (SUPPLY if not want else -SUPPLY) * pulse / SUPPLY
            held = want
        columns[f"q{bit}"] = level

    bl = np.full_like(time, SUPPLY)
    blb = np.full_like(time, SUPPLY)
    sae = np.zeros_like(time)
    wl15 = np.zeros_like(time)
    contents = bench.contents()
    for index, access in enumerate(bench.accesses):
        edge = (index + 1) * period
        if access.kind != "read" or index == no_sae:
            continue
        fall = edge + period + 0.5 if index == late_sae else edge + sense_ns + 1
        sae += ramp(time, edge + sense_ns, 0, SUPPLY) - ramp(time, fall, 0, SUPPLY)
        if access.word == WORDS - 1:
            wl15 += ramp(time, edge + wordline_ns, 0, SUPPLY) - ramp(time, edge + sense_ns, 0, SUPPLY)
            falling = "blb" if contents[index][access.word] >> 15 & 1 else "bl"
            if swap:
                falling = "bl" if falling == "blb" else "blb"
            window = (time > edge + wordline_ns) & (time < edge + period / 2)
            drop = np.where(window, differential * SUPPLY * np.clip((time - edge - wordline_ns)
                                                                      / (sense_ns - wordline_ns), 0, 1), 0)
            if falling == "bl":
                bl -= drop
            else:
                blb -= drop
    columns.update({"xbank.bl15": bl, "xbank.blb15": blb, "xbank.sae": sae, "xbank.wl15": wl15,
                    "i(vsupply)": np.full_like(time, -150e-6)})
    return time, columns


def write_data(path, time, columns):
    names = ["time"] + [f"v({name})" if not name.startswith("i(") else name for name in columns]
    table = np.column_stack([time * 1e-9] + list(columns.values()))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.7e")
    return path


def measure(tmp_path, bench_name, **options):
    bench = BENCHES[bench_name]
    path = write_data(tmp_path / "run.data", *synthetic(bench, **options))
    values, missing = pattern.figures(bench, pattern.Waveforms(path))
    assert not missing
    return values


def measured(bench_name):
    return BENCHES[bench_name].measured_reads()


def test_clean_read_bench(tmp_path):
    first, second = measured("read_fast")
    values = measure(tmp_path, "read_fast", access_ns={first: 2.5, second: 2.0})
    assert values["errors"] == 0
    assert values["t_access_ns"] == pytest.approx(2.5, abs=0.02)
    assert values["dv_far_pct"] == pytest.approx(30.0, abs=0.5)
    assert values["t_wl_sae_ns"] == pytest.approx(0.4, abs=0.02)
    assert values["t_clk_wl_ns"] == pytest.approx(0.6, abs=0.02)


def test_worst_access_in_both_orders(tmp_path):
    first, second = measured("read_fast")
    slow_first = measure(tmp_path, "read_fast", access_ns={first: 3.1, second: 1.2})
    slow_second = measure(tmp_path, "read_fast", access_ns={first: 1.2, second: 3.1})
    assert slow_first["t_access_ns"] == pytest.approx(3.1, abs=0.02)
    assert slow_second["t_access_ns"] == pytest.approx(3.1, abs=0.02)


def test_first_read_is_not_measured(tmp_path):
    bench = BENCHES["read_fast"]
    first_read = next(i for i, a in enumerate(bench.accesses) if a.kind == "read")
    assert first_read not in bench.measured_reads()
    values = measure(tmp_path, "read_fast", access_ns={first_read: 6.0})
    assert values["t_access_ns"] == pytest.approx(2.0, abs=0.02)


def test_swapped_bitlines_turn_the_sign(tmp_path):
    straight = measure(tmp_path, "read_fast")["dv_far_pct"]
    swapped = measure(tmp_path, "read_fast", swap=True)["dv_far_pct"]
    assert straight == pytest.approx(30.0, abs=0.5)
    assert swapped == pytest.approx(-30.0, abs=0.5)


def test_wrong_bit_counts(tmp_path):
    values = measure(tmp_path, "read_fast", wrong=(measured("read_fast")[0], 7))
    assert values["errors"] >= 1


def test_q_moving_during_write_counts(tmp_path):
    bench = BENCHES["pattern_fast"]
    write = next(i for i, a in enumerate(bench.accesses) if a.kind == "write")
    assert measure(tmp_path, "pattern_fast", glitch=(write, 4))["errors"] == 1
    assert measure(tmp_path, "pattern_fast")["errors"] == 0


def test_q_moves_counted_in_writes_only(tmp_path):
    bench = BENCHES["pattern_fast"]
    write = next(i for i, a in enumerate(bench.accesses) if a.kind == "write")
    read = next(i for i, a in enumerate(bench.accesses) if a.kind == "read")
    assert measure(tmp_path, "pattern_fast", glitch=(write, 4))["write_q_moves"] == 1
    assert measure(tmp_path, "pattern_fast", glitch=(read, 4))["write_q_moves"] == 0
    assert measure(tmp_path, "pattern_fast")["write_q_moves"] == 0


def test_sense_enable_past_the_next_edge_counts(tmp_path):
    bench = BENCHES["pattern_lv"]
    reads = [i for i, a in enumerate(bench.accesses) if a.kind == "read"]
    assert measure(tmp_path, "pattern_lv", late_sae=reads[2])["sae_overruns"] == 1
    assert measure(tmp_path, "pattern_lv")["sae_overruns"] == 0


def test_sense_enable_that_never_rises_leaves_its_figures_out(tmp_path, monkeypatch, capsys):
    bench = BENCHES["pattern_fast"]
    far = bench.far_reads()[-1]
    write_data(tmp_path / "pattern_fast.data", *synthetic(bench, no_sae=far))
    values, missing = pattern.figures(bench, pattern.Waveforms(tmp_path / "pattern_fast.data"))
    assert set(missing) == {"dv_far_pct", "t_wl_sae_ns", "t_clk_wl_ns"}
    assert f"access {far}" in missing["dv_far_pct"]
    assert values["errors"] == 0

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    pattern.main(["pattern", "pattern_fast"])
    printed = capsys.readouterr()
    assert "errors = 0" in printed.out
    assert "dv_far_pct" not in printed.out
    assert "no dv_far_pct" in printed.err


def test_supply_current(tmp_path):
    assert measure(tmp_path, "pattern_fast")["idd_ua"] == pytest.approx(150.0, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(pattern.WaveformError):
        pattern.Waveforms(tmp_path / "absent.data")


@pytest.mark.parametrize("case", ["pattern_garbled.data", "pattern_truncated.data"])
def test_garbled_file_fails(case):
    with pytest.raises(pattern.WaveformError):
        pattern.Waveforms(CASES / case)


def test_missing_signal_fails(tmp_path):
    bench = BENCHES["read_fast"]
    time, columns = synthetic(bench)
    del columns["xbank.sae"]
    path = write_data(tmp_path / "run.data", time, columns)
    with pytest.raises(pattern.WaveformError):
        pattern.figures(bench, pattern.Waveforms(path))


def test_post_exits_non_zero_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        pattern.main(["pattern", "read_fast"])
    assert stop.value.code not in (0, None)


def test_power_up_judged_from_the_first_read(tmp_path):
    bench = BENCHES["power_up"]
    first_read = next(i for i, a in enumerate(bench.accesses) if a.kind == "read")
    assert measure(tmp_path, "power_up", wrong=(first_read - 1, 3))["errors"] == 0
    assert measure(tmp_path, "power_up", wrong=(first_read, 3))["errors"] == 1
    assert measure(tmp_path, "power_up")["errors"] == 0


def test_idle_current_from_the_trailing_idle_cycles(tmp_path):
    bench = BENCHES["power_up"]
    time, columns = synthetic(bench)
    first, last = pattern.idle_cycles(bench)
    assert bench.accesses[first - 1].kind == "idle" and last == len(bench.accesses)
    idle = time >= (first + 1) * bench.period_ns
    columns["i(vsupply)"] = np.where(idle, -20e-6, -400e-6)
    path = write_data(tmp_path / "run.data", time, columns)
    values, _ = pattern.figures(bench, pattern.Waveforms(path))
    assert values["idle_ua"] == pytest.approx(20.0, rel=1e-2)


def test_idle_current_needs_idle_cycles():
    with pytest.raises(pattern.WaveformError):
        pattern.idle_cycles(BENCHES["pattern_fast"])
