"""Static noise margin of the bitcell from its butterfly curves.

The margin is the side of the largest square that fits in the smaller lobe,
found along the 45 degree diagonal as in Seevinck, List and Lohstroh, "Static-Noise
Margin Analysis of MOS SRAM Cells", IEEE Journal of Solid-State Circuits, 1987.
"""

import os
import sys
from pathlib import Path

import numpy as np

SWEEP = "v-sweep"
Q = "v(xcell.q)"
QB = "v(xcell.qb)"
WL = "v(wl)"
VDD = "v(vdd)"

FIGURES = {"rnm": "rnm_mv", "hold": "hsnm_mv"}
SWEEP_FILES = {"q": "sweep_q.txt", "qb": "sweep_qb.txt"}

GRID_POINTS = 4001
GAP_TOLERANCE = 1e-3


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return Path(folder)


def read_wrdata(path, columns, min_rows=20):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A missing column, a short or non-numeric row or a non-finite value raises ValueError.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such data file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty data file")

    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path}: columns {missing} not in header {header}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field") from None
    if len(rows) < min_rows:
        raise ValueError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    return {name: table[:, header.index(name)] for name in columns}


def _rotate(q, qb):
    w = (q - qb) / np.sqrt(2.0)
    z = (q + qb) / np.sqrt(2.0)
    order = np.argsort(w)
    w, z = w[order], z[order]
    if np.any(np.diff(w) <= 0):
        raise ValueError("transfer curve folds back on the diagonal; data is not a monotonic VTC")
    return w, z


def _crossings(gap, falling):
    """Indices i where gap changes sign between i and the next point above tolerance."""
    significant = np.flatnonzero(np.abs(gap) > GAP_TOLERANCE)
    signs = np.sign(gap[significant])
    change = np.diff(signs)
    picked = change < 0 if falling else change > 0
    return significant[:-1][picked], significant[1:][picked]


def lobes(q_forced, qb_read, qb_forced, q_read):
    """Largest squares (V) in the lobe holding q low and the lobe holding q high.

    The first curve is qb against a forced q, the second q against a forced qb.
    A lobe that is missing (a monostable cell) comes out negative, as the closest
    approach of the two curves where it should have been.
    """
    q_forced, qb_read, qb_forced, q_read = (np.asarray(a, dtype=float)
                                            for a in (q_forced, qb_read, qb_forced, q_read))
    w_a, z_a = _rotate(q_forced, qb_read)
    w_b, z_b = _rotate(q_read, qb_forced)
    low, high = max(w_a[0], w_b[0]), min(w_a[-1], w_b[-1])
    if high <= low:
        raise ValueError("the two transfer curves do not overlap")

    w = np.linspace(low, high, GRID_POINTS)
    gap = np.interp(w, w_a, z_a) - np.interp(w, w_b, z_b)

    # the gap falls through zero at the metastable point, and rises through it at the
    # stable points; a flat centre can add a pair of crossings, so take the one
    # nearest the q = qb diagonal
    before, after = _crossings(gap, falling=True)
    if len(before):
        middles = 0.5 * (w[before] + w[after])
        split = middles[np.argmin(np.abs(middles))]
        low_lobe = gap[w < split].max()
        high_lobe = (-gap[w > split]).max()
        return low_lobe / np.sqrt(2.0), high_lobe / np.sqrt(2.0)

    # monostable: the missing lobe gets the narrowest gap beyond the surviving one
    rise_before, rise_after = _crossings(gap, falling=False)
    region = gap
    if len(rise_before) == 1:
        if rise_before[0] < len(gap) // 2:
            region = gap[rise_after[0]:]
        else:
            region = gap[:rise_before[0] + 1]
    if region.max() >= (-region).max():
        peak = int(np.argmax(region))
        low_lobe, high_lobe = region[peak], -region[peak:].min()
    else:
        peak = int(np.argmax(-region))
        low_lobe, high_lobe = region[:peak + 1].max(), -region[peak]
    return low_lobe / np.sqrt(2.0), high_lobe / np.sqrt(2.0)


def margin(q_forced, qb_read, qb_forced, q_read):
    return min(lobes(q_forced, qb_read, qb_forced, q_read))


def load_sweeps(folder):
    forward = read_wrdata(Path(folder) / SWEEP_FILES["q"], [SWEEP, Q, QB, WL, VDD])
    backward = read_wrdata(Path(folder) / SWEEP_FILES["qb"], [SWEEP, Q, QB, WL, VDD])
    for name, data, forced in (("q", forward, Q), ("qb", backward, QB)):
        if np.any(np.diff(data[SWEEP]) <= 0):
            raise ValueError(f"sweep of {name} is not increasing")
        if np.max(np.abs(data[forced] - data[SWEEP])) > 5e-3:
            raise ValueError(f"{SWEEP_FILES[name]}: {forced} does not follow the sweep, "
                             f"so {name} was not the forced node")
        supply = float(np.median(data[VDD]))
        if data[SWEEP][0] > 0.01 * supply or data[SWEEP][-1] < 0.99 * supply:
            raise ValueError(f"{SWEEP_FILES[name]}: sweep does not span 0 to {supply:.3f} V")
    return forward, backward


def check_wordline(mode, data):
    supply = float(np.median(data[VDD]))
    level = float(np.median(data[WL]))
    expected = supply if mode == "rnm" else 0.0
    if abs(level - expected) > 0.01 * supply:
        raise ValueError(f"{mode} butterfly needs the wordline at {expected:.3f} V, "
                         f"found {level:.3f} V")


def main(argv):
    if len(argv) != 1 or argv[0] not in FIGURES:
        raise SystemExit(f"usage: python3 -m obeline.butterfly {{{'|'.join(FIGURES)}}}")
    mode = argv[0]
    forward, backward = load_sweeps(run_folder())
    check_wordline(mode, forward)
    check_wordline(mode, backward)
    value = margin(forward[Q], forward[QB], backward[QB], backward[Q])
    print(f"{FIGURES[mode]} = {value * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"butterfly: {error}")
