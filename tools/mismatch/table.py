#!/usr/bin/env python3
"""Mean, sigma and mean - 3 sigma of the far column benches' mismatch samples at each corner.

python3 tools/mismatch/table.py FOLDER BENCH CORNERS SAMPLES reads
FOLDER/spec/BENCH/CORNER_sample_N/post.log, as `signoff sim --out FOLDER` leaves them, and fails on
a missing sample or figure.
"""

import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def sample_figures(path):
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise SystemExit(f"{path}: unparsed line {line!r}")
        figures[match.group(1)] = float(match.group(2))
    for name in ("dv_far_pct", "errors"):
        if name not in figures:
            raise SystemExit(f"{path}: no {name}")
    return figures


def main(argv):
    if len(argv) != 5:
        raise SystemExit("usage: table.py FOLDER BENCH CORNERS SAMPLES")
    folder, bench, corners, samples = Path(argv[1]), argv[2], argv[3].split(","), int(argv[4])
    print(f"{'corner':8} {'samples':>7} {'min':>7} {'max':>7} {'mean':>7} {'sigma':>6} {'mean-3s':>8} {'errors':>6}")
    for corner in corners:
        runs = [sample_figures(folder / "spec" / bench / f"{corner}_sample_{n}" / "post.log")
                for n in range(1, samples + 1)]
        values = [run["dv_far_pct"] for run in runs]
        mean, sigma = statistics.mean(values), statistics.stdev(values)
        errors = int(sum(run["errors"] for run in runs))
        print(f"{corner:8} {samples:7d} {min(values):7.2f} {max(values):7.2f} {mean:7.2f} {sigma:6.2f} "
              f"{mean - 3 * sigma:8.2f} {errors:6d}")


if __name__ == "__main__":
    main(sys.argv)
