"""Write margin of the bitcell: the bl voltage at which the cell flips.

The cell starts with q high, held through blb, and bl is then ramped down with
the wordline at the supply. The margin is taken where q falls through qb, which
is the jump of the inner node.
"""

import sys

import numpy as np

from obeline.butterfly import run_folder, read_wrdata

DATA_FILE = "wm_sweep.txt"
BL = "v(bl)"
BLB = "v(blb)"
WL = "v(wl)"
VDD = "v(vdd)"
Q = "v(xcell.q)"
QB = "v(xcell.qb)"
COLUMNS = [BL, BLB, WL, VDD, Q, QB]

HELD_TOLERANCE = 2e-3
MIN_SWEEP_POINTS = 50


def analyse(data):
    """Return (start_ok, margin in V or None) for one sweep."""
    supply = float(np.median(data[VDD]))
    if supply <= 0:
        raise ValueError(f"supply reads {supply:.3f} V")
    bl, blb, wl = data[BL], data[BLB], data[WL]
    q, qb = data[Q], data[QB]

    held = np.flatnonzero(bl >= supply - HELD_TOLERANCE)
    if len(held) == 0:
        raise ValueError("bl never sits at the supply, so the sweep has no start")
    start = int(held[-1])
    if len(bl) - start < MIN_SWEEP_POINTS:
        raise ValueError("bl is not swept down; the sweep may be on blb")
    sweep = slice(start, None)
    if bl[-1] > 0.05 * supply:
        raise ValueError(f"bl sweep ends at {bl[-1]:.3f} V instead of 0 V")
    if np.min(blb[sweep]) < supply - HELD_TOLERANCE:
        raise ValueError("blb moves during the bl sweep")
    if np.min(wl[sweep]) < supply - HELD_TOLERANCE:
        raise ValueError("wordline is not at the supply during the sweep")

    start_ok = bool(q[start] - qb[start] > 0.5 * supply)

    difference = q[sweep] - qb[sweep]
    falls = np.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
    if len(falls) == 0:
        return start_ok, None
    i = start + int(falls[0])
    fraction = (q[i] - qb[i]) / ((q[i] - qb[i]) - (q[i + 1] - qb[i + 1]))
    return start_ok, float(bl[i] + fraction * (bl[i + 1] - bl[i]))


def main(argv):
    if argv:
        raise SystemExit("usage: python3 -m obeline.write_margin")
    data = read_wrdata(run_folder() / DATA_FILE, COLUMNS, min_rows=MIN_SWEEP_POINTS)
    start_ok, margin = analyse(data)
    print(f"wm_start_ok = {int(start_ok)}")

    # a sweep from the wrong state can cross at once and look like a large margin
    if not start_ok:
        raise ValueError("cell did not hold q high before the sweep, so no margin is taken")
    if margin is None:
        raise ValueError("q never fell through qb during the sweep, so the cell was not written")
    print(f"wm_mv = {margin * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"write_margin: {error}")
