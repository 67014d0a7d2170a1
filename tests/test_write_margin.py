import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from obeline import write_margin

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
SUPPLY = 1.45


def sweep(flip=0.4, start_high=True, swept="bl", rises=False):
    """Waveforms of an ideal write: blb sets the cell, then one bitline ramps to 0 V.

    flip is the bitline voltage at which q falls through qb. With rises the cell
    flips the other way, as when the bitline pair is swapped at the instance."""
    time = np.linspace(0.0, 1060e-9, 2121)
    ramp = SUPPLY * np.clip((1050e-9 - time) / 1000e-9, 0.0, 1.0)
    held = np.full_like(time, SUPPLY)
    bl, blb = (ramp, held) if swept == "bl" else (held, ramp)
    swept_line = bl if swept == "bl" else blb

    if rises:
        q = SUPPLY * 0.5 * (1.0 - np.tanh((swept_line - flip) / 0.004))
    elif start_high and swept == "bl":
        q = SUPPLY * 0.5 * (1.0 + np.tanh((bl - flip) / 0.004))
    else:
        q = np.full_like(time, SUPPLY if start_high else 0.0)
    qb = SUPPLY - q
    return {write_margin.BL: bl, write_margin.BLB: blb, write_margin.WL: held.copy(),
            write_margin.VDD: held.copy(), write_margin.Q: q, write_margin.QB: qb}


def write(folder, data):
    names = ["time"] + write_margin.COLUMNS
    rows = np.column_stack([np.arange(len(data[write_margin.BL]))]
                           + [data[name] for name in write_margin.COLUMNS])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / write_margin.DATA_FILE).write_text("\n".join(lines) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "obeline.write_margin"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(result):
    pairs = (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


@pytest.mark.parametrize("flip", [0.2, 0.45, 0.9])
def test_known_flip_point(flip):
    start_ok, margin = write_margin.analyse(sweep(flip=flip))
    assert start_ok
    assert margin == pytest.approx(flip, abs=2e-3)


def test_simulated_sweep(tmp_path):
    shutil.copy(CASES / "write_margin_ss_sweep.txt", tmp_path / write_margin.DATA_FILE)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"wm_start_ok": 1, "wm_mv": pytest.approx(453.9, abs=3.0)}


def test_wrong_start_state_shows(tmp_path):
    write(tmp_path, sweep(start_high=False))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert figures(result) == {"wm_start_ok": 0}


def test_metastable_start_gives_no_margin(tmp_path):
    # an unset symmetric cell crosses at once and would read as a margin near the supply
    data = sweep(flip=SUPPLY - 0.01)
    data[write_margin.Q][:] = np.where(data[write_margin.BL] > SUPPLY - 0.01, 0.6601, 0.0)
    data[write_margin.QB][:] = np.where(data[write_margin.BL] > SUPPLY - 0.01, 0.66, SUPPLY)
    write(tmp_path, data)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert figures(result) == {"wm_start_ok": 0}


def test_swept_blb_fails():
    with pytest.raises(ValueError, match="not swept"):
        write_margin.analyse(sweep(swept="blb"))


def test_swapped_pair_at_instance_fails(tmp_path):
    # bl then reaches the qb side: the cell starts with q low and flips upwards
    write(tmp_path, sweep(start_high=False, rises=True))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "wm_mv" not in figures(result)


def test_unwritable_cell_fails(tmp_path):
    data = sweep()
    data[write_margin.Q][:] = SUPPLY
    data[write_margin.QB][:] = 0.0
    write(tmp_path, data)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert figures(result) == {"wm_start_ok": 1}


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert not figures(result)


def test_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "write_margin_garbled_sweep.txt", tmp_path / write_margin.DATA_FILE)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert not figures(result)


def test_missing_column_fails(tmp_path):
    text = (CASES / "write_margin_ss_sweep.txt").read_text().replace("v(xcell.qb)", "v(xcell.qx)")
    (tmp_path / write_margin.DATA_FILE).write_text(text)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert not figures(result)
