from pathlib import Path

import numpy as np
import pytest

from obeline import far_cell
from obeline.pattern import WaveformError, Waveforms

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.5
STEP_NS = 0.01
SENSE_DELAY_NS = 1.2


def ramp(time, at, start, stop, width=0.05):
    return start + (stop - start) * np.clip((time - at) / width + 0.5, 0.0, 1.0)


def synthetic(path, mode="fast", differential=None, swap=False, wrong_read=None):
    """A far_cell waveform file whose differential at sae is known.

    differential maps a read's edge to the falling line's drop at sae, as a fraction of the
    supply (default 0.25); swap exchanges bl and blb; wrong_read leaves q unchanged at that edge."""
    differential = differential or {}
    period = far_cell.PERIOD_NS[mode]
    stop = (far_cell.LAST_EDGE + 0.5) * period
    time = np.arange(0.0, stop + STEP_NS / 2, STEP_NS)
    clk = np.zeros_like(time)
    for edge in range(1, far_cell.LAST_EDGE + 1):
        clk += ramp(time, edge * period, 0, SUPPLY) - ramp(time, edge * period + period / 2, 0, SUPPLY)

    bl = np.full_like(time, SUPPLY)
    blb = np.full_like(time, SUPPLY)
    sae = np.zeros_like(time)
    q = np.zeros_like(time)
    held = 0
    for edge, word in far_cell.READS.items():
        start = edge * period
        sense = start + SENSE_DELAY_NS
        drop = differential.get(edge, 0.25) * SUPPLY
        inside = (time >= start + 1.0) & (time < start + 3.0)
        fall = np.clip((time - (start + 1.0)) / (SENSE_DELAY_NS - 1.0), 0.0, 2.0) * drop
        low_line = bl if far_cell.STORED[word] == 0 else blb
        low_line[inside] = SUPPLY - fall[inside]
        sae += ramp(time, sense, 0, SUPPLY) - ramp(time, start + 2.5, 0, SUPPLY)
        new = held if edge == wrong_read else far_cell.STORED[word]
        q += ramp(time, start + 1.5, 0, SUPPLY * (new - held))
        held = new
    if swap:
        bl, blb = blb, bl

    names = ["time", "v(clk)", "v(vdd)", "v(bl)", "v(blb)", "v(sae)", "v(q)"]
    values = np.column_stack([time * 1e-9, clk, np.full_like(time, SUPPLY), bl, blb, sae, q])
    with path.open("w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, values, fmt="%.7e")
    return Waveforms(path)


def test_known_differential(tmp_path):
    waves = synthetic(tmp_path / "far_cell_fast.data", differential={4: 0.3, 6: 0.3})
    values = far_cell.figures("fast", waves)
    assert values["dv_far_pct"] == pytest.approx(30.0, abs=0.5)
    assert values["errors"] == 0


def test_low_voltage_period(tmp_path):
    waves = synthetic(tmp_path / "far_cell_lv.data", mode="lv", differential={4: 0.4, 6: 0.4})
    assert far_cell.figures("lv", waves)["dv_far_pct"] == pytest.approx(40.0, abs=0.5)


@pytest.mark.parametrize("first, second", [(0.2, 0.35), (0.35, 0.2)])
def test_smaller_read_is_taken_in_either_order(tmp_path, first, second):
    waves = synthetic(tmp_path / "far_cell_fast.data", differential={4: first, 6: second})
    assert far_cell.figures("fast", waves)["dv_far_pct"] == pytest.approx(20.0, abs=0.5)


def test_reads_of_word_14_are_not_measured(tmp_path):
    waves = synthetic(tmp_path / "far_cell_fast.data", differential={3: 0.05, 5: 0.05})
    assert far_cell.figures("fast", waves)["dv_far_pct"] == pytest.approx(25.0, abs=0.5)


def test_swapped_bitlines_read_negative(tmp_path):
    waves = synthetic(tmp_path / "far_cell_fast.data", differential={4: 0.3, 6: 0.3}, swap=True)
    assert far_cell.figures("fast", waves)["dv_far_pct"] == pytest.approx(-30.0, abs=0.5)


def test_wrong_read_is_counted(tmp_path):
    waves = synthetic(tmp_path / "far_cell_fast.data", wrong_read=4)
    assert far_cell.figures("fast", waves)["errors"] == 1


def test_missing_sense_enable_fails(tmp_path):
    path = tmp_path / "far_cell_fast.data"
    synthetic(path)
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(sae)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(WaveformError, match="sense enable never rises"):
        far_cell.figures("fast", Waveforms(path))


def test_garbled_file_fails():
    with pytest.raises(WaveformError):
        far_cell.figures("fast", Waveforms(CASES / "far_cell_garbled.data"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        Waveforms(tmp_path / "far_cell_fast.data")


def test_main_exits_on_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        far_cell.main(["far_cell", "fast"])
    assert "no such waveform file" in str(stop.value.code)
