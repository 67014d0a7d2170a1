"""Differential of the far column at sense enable, from the far_cell benches.

python3 -m obeline.far_cell fast|lv|weak reads $SIGNOFF_DIR/far_cell_MODE.data and prints
`dv_far_pct = value` and `errors = count`.
"""

import os
import sys
from pathlib import Path

from .pattern import WaveformError, Waveforms, supply

PERIOD_NS = {"fast": 10.0, "lv": 20.0, "weak": 10.0}
SAMPLE_BEFORE_EDGE_NS = 0.2

# rising clock edges 3 to 6 read words 14, 15, 14 and 15 of the last column; edge 7 is idle
READS = {3: 14, 4: 15, 5: 14, 6: 15}
LAST_EDGE = 7

# checkerboard: the last column holds 1 in even rows
STORED = {14: 1, 15: 0}


def measured_reads():
    """Edges of the reads of word 15 that follow a read of word 14."""
    return [edge for edge, word in READS.items() if word == 15 and READS.get(edge - 1) == 14]


def sense_time(waves, level, start_ns, stop_ns):
    times = waves.crossings("sae", level / 2, start_ns, stop_ns, rising=True)
    if not times:
        raise WaveformError(f"sense enable never rises between {start_ns} and {stop_ns} ns")
    return times[0]


def far_differential(waves, period_ns):
    """Line that should stay high minus line that should fall, at sae, in percent of the supply.

    The smallest over the measured reads; a swapped pair reads negative."""
    level = supply(waves)
    worst = None
    for edge in measured_reads():
        when = sense_time(waves, level, edge * period_ns, (edge + 1) * period_ns)
        high, low = ("bl", "blb") if STORED[READS[edge]] else ("blb", "bl")
        differential = (waves.at(high, when) - waves.at(low, when)) / level * 100
        worst = differential if worst is None else min(worst, differential)
    return worst


def read_errors(waves, period_ns):
    """Reads whose q is wrong just before the next clock edge."""
    level = supply(waves)
    errors = 0
    for edge, word in READS.items():
        sample = min((edge + 1) * period_ns, waves.time[-1]) - SAMPLE_BEFORE_EDGE_NS
        if int(waves.at("q", sample) > level / 2) != STORED[word]:
            errors += 1
    return errors


def figures(mode, waves):
    period = PERIOD_NS[mode]
    edges = waves.crossings("clk", supply(waves) / 2, 0.0, waves.time[-1], rising=True)
    if len(edges) != LAST_EDGE:
        raise WaveformError(f"{len(edges)} clock edges for {LAST_EDGE}")
    return {"dv_far_pct": far_differential(waves, period), "errors": read_errors(waves, period)}


def main(argv):
    if len(argv) != 2 or argv[1] not in PERIOD_NS:
        sys.exit("usage: python3 -m obeline.far_cell fast|lv|weak")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    mode = argv[1]
    try:
        values = figures(mode, Waveforms(Path(folder) / f"far_cell_{mode}.data"))
    except WaveformError as error:
        sys.exit(f"far_cell_{mode}: {error}")
    print(f"dv_far_pct = {values['dv_far_pct']:.4f}")
    print(f"errors = {values['errors']}")


if __name__ == "__main__":
    main(sys.argv)
