import shutil
from pathlib import Path

import numpy as np
import pytest

from obeline import model
from obeline.pattern import WaveformError, Waveforms

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.8
STEP_NS = 0.005
CELL_UA = 150.0
REPLICA_UA = 140.0


def ramp(time, at, start, stop, width=0.1):
    return start + (stop - start) * np.clip((time - at) / width + 0.5, 0.0, 1.0)


def line(time, at, start, slope):
    """A line from start at time at, with slope in V/ns, held within the rails."""
    return np.clip(start + slope * np.clip(time - at, 0.0, None), 0.0, SUPPLY)


def synthetic(path, mode="fast", far_q_ns=1.7, near_q_ns=1.8, bl_slope=5.0):
    """A far column waveform file whose parameters are known.

    Relative to the clock edge of the far read (edge 6): rwla at 50% at 1.0 ns, wl15 at 1.2 ns and
    at 90% at 1.28 ns, rbl falling at 10 V/ns from 1.05 ns to meet det rising at 10 V/ns from
    1.10 ns (at 1.165 ns and 0.65 V, det at 50% at 1.19 ns), sae at 50% at 1.35 ns, bl falling at
    bl_slope from 1.25 ns, and q falling at far_q_ns. The near read (edge 5) raises sae at 1.35 ns
    and q at near_q_ns. Both modes have the same shape, only their periods differ."""
    period = model.MODES[mode].period_ns
    stop = (model.COLUMN_EDGES + 0.5) * period
    time = np.arange(0.0, stop + STEP_NS / 2, STEP_NS)
    clk = np.zeros_like(time)
    for edge in range(1, model.COLUMN_EDGES + 1):
        clk += ramp(time, edge * period, 0, SUPPLY) - ramp(time, edge * period + period / 2, 0, SUPPLY)

    far = model.FAR_READ_EDGE * period
    near = model.NEAR_READ_EDGE * period
    sense_ns = 1.35
    wl15 = ramp(time, far + 1.2, 0, SUPPLY, width=0.2) - ramp(time, far + 3.0, 0, SUPPLY)
    rwla = ramp(time, far + 1.0, 0, SUPPLY, width=0.2) - ramp(time, far + 3.0, 0, SUPPLY)
    rbl = np.where(time < far + 4.0, line(time, far + 1.05, SUPPLY, -10.0), SUPPLY)
    det = np.where(time < far + 4.0, line(time, far + 1.10, 0.0, 10.0), 0.0)
    sae = (ramp(time, far + sense_ns, 0, SUPPLY) - ramp(time, far + 5.0, 0, SUPPLY)
           + ramp(time, near + 1.35, 0, SUPPLY) - ramp(time, near + 5.0, 0, SUPPLY))
    bl = np.where(time < far + 4.0, line(time, far + 1.25, SUPPLY, -bl_slope), SUPPLY)
    blb = np.full_like(time, SUPPLY)
    q = ramp(time, near + near_q_ns, 0, SUPPLY) - ramp(time, far + far_q_ns, 0, SUPPLY)

    columns = {
        "v(clk)": clk, "v(vdd)": np.full_like(time, SUPPLY), "v(bl)": bl, "v(blb)": blb,
        "v(sae)": sae, "v(q)": q, "v(wl15)": wl15, "v(rwla)": rwla, "v(rbl)": rbl,
        "v(xctl.det)": det,
        "i(vprobe_cell)": np.full_like(time, CELL_UA * 1e-6),
        "i(vprobe_rep)": np.full_like(time, REPLICA_UA * 1e-6),
    }
    with path.open("w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack([time * 1e-9] + list(columns.values())), fmt="%.9e")
    return Waveforms(path)


def test_known_parameters(tmp_path):
    parameters, measured = model.column_parameters("fast", synthetic(tmp_path / "c.data"))
    assert parameters["VSUP"] == pytest.approx(SUPPLY)
    assert parameters["T_CLK_WL"] == pytest.approx(1.2, abs=0.003)
    assert parameters["T_WL_RISE"] == pytest.approx(0.08, abs=0.003)
    assert parameters["T_RWL_LEAD"] == pytest.approx(0.2, abs=0.003)
    assert parameters["I_CELL"] == pytest.approx(CELL_UA)
    assert parameters["I_REP"] == pytest.approx(REPLICA_UA)
    assert parameters["C_BL"] == pytest.approx(CELL_UA / 5.0, rel=0.02)
    assert parameters["K"] == 4
    assert parameters["C_RBL"] == pytest.approx(4 * REPLICA_UA / 10.0, rel=0.02)
    assert parameters["DV_DET"] == pytest.approx(1.15, abs=0.01)
    assert parameters["T_DET"] == pytest.approx(0.025, abs=0.003)
    assert parameters["T_DET_SAE"] == pytest.approx(0.16, abs=0.003)
    assert parameters["T_SAE_Q"] == pytest.approx(0.45, abs=0.003)
    assert "T_STRETCH" not in parameters
    assert measured["t_rbl_ns"] == pytest.approx(0.19, abs=0.003)
    assert measured["t_wl_sae_ns"] == pytest.approx(0.15, abs=0.003)


def test_steeper_bitline_is_a_smaller_capacitance(tmp_path):
    parameters, _ = model.column_parameters("fast", synthetic(tmp_path / "c.data", bl_slope=10.0))
    assert parameters["C_BL"] == pytest.approx(CELL_UA / 10.0, rel=0.02)
    assert parameters["C_RBL"] == pytest.approx(4 * REPLICA_UA / 10.0, rel=0.02)


def test_replica_bitline_capacitance_counts_the_cells_of_the_mode(tmp_path):
    fast, _ = model.column_parameters("fast", synthetic(tmp_path / "f.data"))
    low, _ = model.column_parameters("lv", synthetic(tmp_path / "l.data", mode="lv"))
    assert (fast["K"], low["K"]) == (4, 2)
    assert low["C_RBL"] == pytest.approx(fast["C_RBL"] / 2, rel=0.02)


@pytest.mark.parametrize("far_q, near_q, expected", [(1.7, 1.8, 0.45), (1.9, 1.6, 0.55)])
def test_slower_q_edge_is_taken_in_either_order(tmp_path, far_q, near_q, expected):
    waves = synthetic(tmp_path / "c.data", far_q_ns=far_q, near_q_ns=near_q)
    parameters, _ = model.column_parameters("fast", waves)
    assert parameters["T_SAE_Q"] == pytest.approx(expected, abs=0.003)


def test_low_voltage_mode_takes_the_fast_parameters(tmp_path):
    parameters, measured = model.column_parameters("lv", synthetic(tmp_path / "c.data", mode="lv"))
    assert parameters["T_CLK_WL"] == pytest.approx(1.2, abs=0.003)
    assert parameters["T_RWL_LEAD"] == pytest.approx(0.2, abs=0.003)
    assert parameters["K"] == 2
    assert parameters["C_RBL"] == pytest.approx(2 * REPLICA_UA / 10.0, rel=0.02)
    assert parameters["DV_DET"] == pytest.approx(1.15, abs=0.01)
    assert parameters["T_DET"] == pytest.approx(0.025, abs=0.003)
    assert parameters["T_DET_SAE"] == pytest.approx(0.16, abs=0.003)
    assert parameters["T_SAE_Q"] == pytest.approx(0.45, abs=0.003)
    assert "T_STRETCH" not in parameters
    assert measured["t_wl_sae_ns"] == pytest.approx(0.15, abs=0.003)


def test_column_deck_saves_no_stretch_node(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ARRAY)
    for mode in model.MODES:
        deck = model.column_deck(mode, "/run/header.spice", str(netlist))
        assert "swn" not in deck
        assert "v(xctl.det)" in deck


def test_missing_sense_enable_fails(tmp_path):
    path = tmp_path / "c.data"
    synthetic(path)
    text = path.read_text().splitlines()
    names = text[0].split()
    column = names.index("v(sae)")
    rows = []
    for row in text[1:]:
        values = row.split()
        values[column] = "0"
        rows.append(" ".join(values))
    path.write_text("\n".join([text[0]] + rows) + "\n")
    with pytest.raises(WaveformError):
        model.column_parameters("fast", Waveforms(path))


def test_garbled_waveform_fails():
    with pytest.raises(WaveformError):
        model.column_parameters("fast", Waveforms(CASES / "model_column_garbled.data"))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError):
        Waveforms(tmp_path / "column_fast.data")


KNOWN = {
    "fast": {"VSUP": 1.8, "T_CLK_WL": 1.0, "T_WL_RISE": 0.1, "T_RWL_LEAD": 0.1, "C_BL": 30.0,
             "C_RBL": 60.0, "I_CELL": 150.0, "I_REP": 150.0, "DV_DET": 1.2, "T_DET": 0.03,
             "T_DET_SAE": 0.15, "T_SAE_Q": 0.4, "K": 4},
    "lv": {"VSUP": 1.55, "T_CLK_WL": 1.5, "T_WL_RISE": 0.12, "T_RWL_LEAD": 0.12, "C_BL": 32.0,
           "C_RBL": 64.0, "I_CELL": 120.0, "I_REP": 120.0, "DV_DET": 1.1, "T_DET": 0.05,
           "T_DET_SAE": 0.1, "T_SAE_Q": 0.45, "K": 2},
}


def test_model_composes_its_equations(tmp_path):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is not installed")
    figures = model.model_figures(KNOWN, tmp_path)

    # fast: replica 0.05 + 60 * 1.2 / (4 * 150) + 0.03 = 0.2 ns, wordline to sae 0.25 ns
    assert figures["t_wl_sae_fast_ns"] == pytest.approx(0.25, abs=0.001)
    assert figures["t_model_fast_ns"] == pytest.approx(1.65, abs=0.002)
    assert figures["dv_model_fast_pct"] == pytest.approx(150 * 0.2 / 30 / 1.8 * 100, abs=0.05)

    # lv: rwla alone, replica 0.06 + 64 * 1.1 / (2 * 120) + 0.05, by the same equation
    t_wl_sae = 0.06 + 64 * 1.1 / 240 + 0.05 - 0.12 + 0.1
    assert figures["t_wl_sae_lv_ns"] == pytest.approx(t_wl_sae, abs=0.001)
    assert figures["t_model_lv_ns"] == pytest.approx(1.5 + t_wl_sae + 0.45, abs=0.002)
    dv = 120 * (t_wl_sae - 0.06) / 32 / 1.55 * 100
    assert figures["dv_model_lv_pct"] == pytest.approx(dv, abs=0.05)
    assert figures["model_errors"] == 0


def test_differential_stops_at_the_supply(tmp_path):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is not installed")
    strong = {mode: dict(values) for mode, values in KNOWN.items()}
    strong["lv"]["I_CELL"] = 600.0
    figures = model.model_figures(strong, tmp_path)
    assert figures["dv_model_lv_pct"] == pytest.approx(100.0)


def test_model_defaults_keep_the_budget(tmp_path):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is not installed")
    figures = model.model_figures({}, tmp_path)
    assert figures["t_model_fast_ns"] == pytest.approx(2.95, abs=0.002)
    assert figures["t_model_lv_ns"] == pytest.approx(5.5, abs=0.002)


def test_fewer_replica_cells_slow_the_model(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("Icarus Verilog is not installed")
    slow = {mode: dict(values) for mode, values in KNOWN.items()}
    slow["fast"]["K"] = 2
    figures = model.model_figures(slow, tmp_path)
    assert figures["t_wl_sae_fast_ns"] == pytest.approx(0.25 + 0.12, abs=0.001)


def test_replica_discharge_takes_the_replica_bitline(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("Icarus Verilog is not installed")
    changed = {mode: dict(values) for mode, values in KNOWN.items()}
    changed["fast"]["C_BL"] = 60.0
    changed["fast"]["C_RBL"] = 90.0
    figures = model.model_figures(changed, tmp_path)
    assert figures["t_wl_sae_fast_ns"] == pytest.approx(0.25 + 0.06, abs=0.001)
    assert figures["dv_model_fast_pct"] == pytest.approx(150 * 0.26 / 60 / 1.8 * 100, abs=0.05)


@pytest.mark.parametrize("mode", ["fast", "lv"])
def test_differential_at_or_below_zero_fails(mode):
    figures = {"dv_model_fast_pct": 25.0, "dv_model_lv_pct": 40.0}
    model.check_differential(figures)
    figures[f"dv_model_{mode}_pct"] = -3.0
    with pytest.raises(model.ModelError):
        model.check_differential(figures)


@pytest.mark.parametrize("model_ns", [{"fast": 2.2, "lv": 4.2}, {"fast": 2.1, "lv": 4.4}])
def test_worse_mode_is_taken_in_either_order(model_ns):
    assert model.access_error(model_ns, {"fast": 2.0, "lv": 4.0}) == pytest.approx(10.0)


def test_model_slower_or_faster_counts_alike():
    transistor = {"fast": 2.0, "lv": 4.0}
    assert model.access_error({"fast": 1.8, "lv": 4.0}, transistor) == pytest.approx(10.0)
    assert model.access_error({"fast": 2.2, "lv": 4.0}, transistor) == pytest.approx(10.0)
    assert model.access_error({"fast": 2.0, "lv": 3.0}, transistor) == pytest.approx(25.0)


def test_zero_access_fails():
    with pytest.raises(model.ModelError):
        model.access_error({"fast": 1.0, "lv": 2.0}, {"fast": 0.0, "lv": 2.0})


def test_model_figures_are_parsed():
    text = "\n".join(f"{name} = 1.5" for name in model.MODEL_FIGURES) + "\nsome other line\n"
    assert model.parse_figures(text)["t_model_lv_ns"] == 1.5


@pytest.mark.parametrize("text", [
    "t_model_fast_ns = 1.0\n",
    "\n".join(f"{name} = nan" for name in model.MODEL_FIGURES),
    "\n".join(f"{name} = 1.0x" for name in model.MODEL_FIGURES),
    "\n".join(f"{name} = 1.0" for name in model.MODEL_FIGURES + ["t_model_fast_ns"]),
])
def test_missing_or_garbled_model_output_fails(text):
    with pytest.raises(model.ModelError):
        model.parse_figures(text)


ARRAY = """.subckt bitcell bl blb wl vdd vss
C0 wl vss 1.5f
C1 bl wl 0.5f
.ends
.subckt replica_cell rbl wl vdd vss
C0 wl vss 1.0f
.ends
.subckt array bl15 blb15 wl14 wl15 rbl rwla rwlb vdd vss
C0 wl15 vss 40f
C1 bl15 wl15 1.5e-15
C2 wl14 vss 31f
C3 rwla vss 20.1f
C4 vss rwlb 5.8f
C5 wl14 vss 0.25p
.ends array
"""


def test_wordline_loads_are_the_extracted_excess(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ARRAY)
    lines = model.wordline_loads(netlist).splitlines()
    # the array's capacitance less the slice's 29.4 fF (4.2 fF) and its drawn cells' 2 fF (2 x 1 fF)
    assert "cextracted_wl15 wl15 vss 10.100f" in lines
    assert "cextracted_wl14 wl14 vss 249.600f" in lines
    assert "cextracted_rwla rwla vss 13.900f" in lines
    assert "cextracted_rwlb rwlb vss 0.000f" in lines


def test_extracted_wordline_below_the_estimate_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ARRAY.replace("C4 vss rwlb 5.8f", "C4 vss rwlb 4.9f"))
    with pytest.raises(model.ModelError):
        model.wordline_loads(netlist)


def test_netlist_without_the_array_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ARRAY.replace("subckt array", "subckt other"))
    with pytest.raises(model.ModelError):
        model.wordline_loads(netlist)


@pytest.mark.parametrize("text, farads", [("5f", 5e-15), ("4.624e-17", 4.624e-17),
                                          ("0.25p", 2.5e-13), ("3fF", 3e-15),
                                          ("2meg", 2e6)])
def test_spice_values(text, farads):
    assert model.spice_value(text) == pytest.approx(farads)


def test_garbled_value_fails():
    with pytest.raises(model.ModelError):
        model.spice_value("5e-1x5")


def test_column_deck_takes_the_corner_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ARRAY)
    deck = model.column_deck("lv", "/run/header.spice", str(netlist))
    lines = deck.splitlines()
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == f".include {netlist}"
    assert "cextracted_wl15 wl15 vss 10.100f" in lines
    assert f".include {model.ROOT / 'benches/far_cell_column.sp'}" in lines
    assert any(line.startswith("wrdata column_lv.data") and "i(vprobe_rep)" in line for line in lines)
    assert deck.index("xprobe_cell") < deck.index(".tran")


def test_deck_without_its_save_line_fails():
    with pytest.raises(model.ModelError):
        model._replace_line("title\n.tran 1p 1n\n", ".save", ".save v(q)", "deck.sp")


def test_unknown_model_parameter_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.model_figures({"fast": {"T_UNKNOWN": 1.0}}, tmp_path)
