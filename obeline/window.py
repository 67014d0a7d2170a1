"""Setup and hold of the pins from the window benches, and the figures that `signoff sim` prints.

python3 -m obeline.window LOG PERIOD_NS prints, for each corner of the log, the setup and hold
times that the runs at the tested shifts bound.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"^(\w+) (\w+)((?: [\w.]+=[-\w.+]+)*): (.*)$")
FIGURE = re.compile(r"^(\w+)=(-?[\d.]+(?:e[-+]?\d+)?)$")


def printed_figures(text, bench):
    """[(corner, {setting: value}, {figure: value})] from the result lines of `signoff sim`.

    A line of the bench that does not parse raises ValueError, as does a log without one."""
    runs = []
    for line in text.splitlines():
        if not line.startswith(bench + " "):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unparsed line {line!r}")
        settings = {}
        for item in match.group(3).split():
            name, value = item.split("=")
            settings[name] = float(value)
        figures = {}
        for item in match.group(4).split(","):
            found = FIGURE.match(item.strip())
            if not found:
                raise ValueError(f"unparsed figure {item.strip()!r} in {line!r}")
            figures[found.group(1)] = float(found.group(2))
        runs.append((match.group(2), settings, figures))
    if not runs:
        raise ValueError(f"no result line of {bench}")
    return runs


def edge(errors_by_time):
    """The least time that passes together with every longer time tested.

    errors_by_time maps a setup or hold time (ns) to the wrong bits of its run. Returns the time and
    whether a failing run bounds it from below; raises ValueError if the longest time fails."""
    times = sorted(errors_by_time, reverse=True)
    if not times or errors_by_time[times[0]] != 0:
        raise ValueError("the longest time tested fails, so the window is not found")
    passed = times[0]
    for time in times[1:]:
        if errors_by_time[time] != 0:
            return passed, True
        passed = time
    return passed, False


def window(runs, period_ns):
    """{corner: (setup_ns, bounded, hold_ns, bounded)} from window runs at several shifts.

    A shift under half the period tests setup (the pins change that long before the edge); one
    over it tests hold (they change period - shift after the edge before)."""
    setup, hold = defaultdict(dict), defaultdict(dict)
    for corner, settings, figures in runs:
        if "shift" not in settings or "errors" not in figures:
            raise ValueError(f"{corner}: a run without shift or errors")
        shift = settings["shift"]
        if shift < period_ns / 2:
            setup[corner][round(shift, 6)] = figures["errors"]
        else:
            hold[corner][round(period_ns - shift, 6)] = figures["errors"]
    result = {}
    for corner in sorted(set(setup) | set(hold)):
        if corner not in setup or corner not in hold:
            raise ValueError(f"{corner}: setup or hold runs missing")
        result[corner] = edge(setup[corner]) + edge(hold[corner])
    return result


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: python3 -m obeline.window BENCH LOG PERIOD_NS")
    bench, log, period = argv[1], Path(argv[2]), float(argv[3])
    try:
        result = window(printed_figures(log.read_text(), bench), period)
    except (OSError, ValueError) as error:
        sys.exit(f"{log}: {error}")
    for corner, (setup, setup_bounded, hold, hold_bounded) in result.items():
        print(f"{bench} {corner}: setup_ns = {setup:g}{'' if setup_bounded else ' or less'}, "
              f"hold_ns = {hold:g}{'' if hold_bounded else ' or less'}")


if __name__ == "__main__":
    main(sys.argv)
