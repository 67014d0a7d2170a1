import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from obeline import butterfly

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
SUPPLY = 1.5


def inverter(x, threshold, gain=60.0, low=0.0):
    """Logistic inverter from SUPPLY down to low, switching at threshold."""
    return low + (SUPPLY - low) * 0.5 * (1.0 - np.tanh(0.5 * gain * (x - threshold)))


def brute_force(q_forced, qb_read, qb_forced, q_read, step=2e-4):
    """Largest axis-aligned squares found by trying every corner on the curves."""
    order = np.argsort(q_read)
    g_x, g_y = q_read[order], qb_forced[order]
    sizes = np.arange(0.0, SUPPLY, step)

    def lobe(corners_x, corners_y, inside):
        best = 0.0
        for x, y in zip(corners_x, corners_y):
            fits = inside(x + sizes, y + sizes)
            if not fits[0]:
                continue
            last = np.argmin(fits) - 1 if not fits.all() else len(sizes) - 1
            best = max(best, sizes[last])
        return best

    # q low: corner on the forced-qb curve, far corner under the forced-q curve
    low = lobe(q_read, qb_forced, lambda x, y: y <= np.interp(x, q_forced, qb_read))
    # q high: corner on the forced-q curve, far corner left of the forced-qb curve
    high = lobe(q_forced, qb_read, lambda x, y: x <= np.interp(y, qb_forced, q_read))
    return low, high


def curves(first, second, **shape):
    x = np.linspace(0.0, SUPPLY, 751)
    return x, inverter(x, first, **shape), x, inverter(x, second, **shape)


def read_case(name):
    forward = butterfly.read_wrdata(CASES / f"butterfly_{name}_sweep_q.txt",
                                    [butterfly.Q, butterfly.QB])
    backward = butterfly.read_wrdata(CASES / f"butterfly_{name}_sweep_qb.txt",
                                     [butterfly.Q, butterfly.QB])
    return forward[butterfly.Q], forward[butterfly.QB], backward[butterfly.QB], backward[butterfly.Q]


def run_post(folder, mode):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "obeline.butterfly", mode], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def stage(folder, name):
    for node in ("q", "qb"):
        shutil.copy(CASES / f"butterfly_{name}_sweep_{node}.txt", folder / f"sweep_{node}.txt")


def test_step_inverters_give_their_thresholds():
    # ideal inverters switching at 0.5 V and 0.7 V leave squares of 0.5 V and 0.7 V
    low, high = butterfly.lobes(*curves(0.5, 0.7, gain=2000.0))
    assert low == pytest.approx(0.5, abs=5e-3)
    assert high == pytest.approx(0.7, abs=5e-3)


@pytest.mark.parametrize("first, second", [(0.55, 0.8), (0.8, 0.55)])
def test_unequal_lobes_in_both_orders(first, second):
    data = curves(first, second, low=0.12)
    low, high = butterfly.lobes(*data)
    reference = brute_force(*data)
    assert low == pytest.approx(reference[0], abs=3e-3)
    assert high == pytest.approx(reference[1], abs=3e-3)
    assert abs(low - high) > 0.1
    assert butterfly.margin(*data) == pytest.approx(min(reference), abs=3e-3)


def test_monostable_cell_is_negative():
    # the forced-q curve never pulls qb below the other inverter's threshold
    x = np.linspace(0.0, SUPPLY, 751)
    data = (x, inverter(x, 0.75, low=0.65), x, inverter(x, 0.5))
    low, high = butterfly.lobes(*data)
    assert low > 0.2
    assert high < 0
    assert butterfly.margin(*data) < 0


def test_coincident_curves_have_no_margin():
    x = np.linspace(0.0, SUPPLY, 751)
    assert butterfly.margin(x, SUPPLY - x, x, SUPPLY - x) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("name", ["rnm_tt", "hold_tt", "rnm_sf_mismatch"])
def test_simulated_butterflies_match_brute_force(name):
    data = read_case(name)
    low, high = butterfly.lobes(*data)
    reference = brute_force(*data)
    assert low == pytest.approx(reference[0], abs=3e-3)
    assert high == pytest.approx(reference[1], abs=3e-3)


def test_mirrored_cell_swaps_lobes():
    q_forced, qb_read, qb_forced, q_read = read_case("rnm_sf_mismatch")
    low, high = butterfly.lobes(q_forced, qb_read, qb_forced, q_read)
    mirrored = butterfly.lobes(qb_forced, q_read, q_forced, qb_read)
    assert low < high - 0.03
    assert mirrored == pytest.approx((high, low), abs=1e-3)


@pytest.mark.parametrize("mode, name, figure, value", [
    ("rnm", "rnm_tt", "rnm_mv", 343.9),
    ("hold", "hold_tt", "hsnm_mv", 494.5),
    ("rnm", "rnm_sf_mismatch", "rnm_mv", 259.1),
])
def test_post_prints_margin(tmp_path, mode, name, figure, value):
    stage(tmp_path, name)
    result = run_post(tmp_path, mode)
    assert result.returncode == 0, result.stderr
    label, number = result.stdout.strip().split(" = ")
    assert label == figure
    assert float(number) == pytest.approx(value, abs=1.0)


def test_missing_file_fails(tmp_path):
    shutil.copy(CASES / "butterfly_rnm_tt_sweep_q.txt", tmp_path / "sweep_q.txt")
    result = run_post(tmp_path, "rnm")
    assert result.returncode != 0
    assert "rnm_mv" not in result.stdout


def test_garbled_file_fails(tmp_path):
    stage(tmp_path, "rnm_tt")
    shutil.copy(CASES / "butterfly_garbled_sweep_q.txt", tmp_path / "sweep_q.txt")
    result = run_post(tmp_path, "rnm")
    assert result.returncode != 0
    assert "rnm_mv" not in result.stdout


def test_non_numeric_field_fails(tmp_path):
    stage(tmp_path, "rnm_tt")
    text = (tmp_path / "sweep_qb.txt").read_text().replace("e-01", "e-0x", 1)
    (tmp_path / "sweep_qb.txt").write_text(text)
    with pytest.raises(ValueError):
        butterfly.load_sweeps(tmp_path)


def test_swapped_sweep_files_fail(tmp_path):
    shutil.copy(CASES / "butterfly_rnm_tt_sweep_q.txt", tmp_path / "sweep_qb.txt")
    shutil.copy(CASES / "butterfly_rnm_tt_sweep_qb.txt", tmp_path / "sweep_q.txt")
    result = run_post(tmp_path, "rnm")
    assert result.returncode != 0
    assert "forced" in result.stderr


@pytest.mark.parametrize("mode, name", [("rnm", "hold_tt"), ("hold", "rnm_tt")])
def test_wrong_wordline_fails(tmp_path, mode, name):
    stage(tmp_path, name)
    result = run_post(tmp_path, mode)
    assert result.returncode != 0
    assert "wordline" in result.stderr


def test_unset_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "obeline.butterfly", "rnm"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
