"""Setup and hold of the pins from the window benches, and the figures that `signoff sim` prints.

python3 -m obeline.window BENCH LOG PERIOD_NS [setup|hold] prints, for each corner of the log, the
setup and hold times that the runs at the tested shifts bound. Naming one side requires only that
side's runs at every corner, for corners where only setup or only hold was run.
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


SIDES = ("setup", "hold")


def window(runs, period_ns, sides=SIDES):
    """{corner: {side: (time_ns, bounded)}} from window runs at several shifts.

    A shift under half the period tests setup (the pins change that long before the edge); one
    over it tests hold (they change period - shift after the edge before). Every corner must have
    runs of each side in sides, and gets the sides that it has runs of."""
    tested = {side: defaultdict(dict) for side in SIDES}
    for corner, settings, figures in runs:
        if "shift" not in settings or "errors" not in figures:
            raise ValueError(f"{corner}: a run without shift or errors")
        shift = settings["shift"]
        if shift < period_ns / 2:
            tested["setup"][corner][round(shift, 6)] = figures["errors"]
        else:
            tested["hold"][corner][round(period_ns - shift, 6)] = figures["errors"]
    result = {}
    for corner in sorted(set(tested["setup"]) | set(tested["hold"])):
        for side in sides:
            if corner not in tested[side]:
                raise ValueError(f"{corner}: {side} runs missing")
        result[corner] = {side: edge(tested[side][corner]) for side in SIDES if corner in tested[side]}
    return result


def main(argv):
    if len(argv) not in (4, 5) or (len(argv) == 5 and argv[4] not in SIDES):
        sys.exit("usage: python3 -m obeline.window BENCH LOG PERIOD_NS [setup|hold]")
    bench, log, period = argv[1], Path(argv[2]), float(argv[3])
    sides = (argv[4],) if len(argv) == 5 else SIDES
    try:
        result = window(printed_figures(log.read_text(), bench), period, sides)
    except (OSError, ValueError) as error:
        sys.exit(f"{log}: {error}")
    for corner, found in result.items():
        figures = [f"{side}_ns = {time:g}{'' if bounded else ' or less'}" for side, (time, bounded) in found.items()]
        print(f"{bench} {corner}: {', '.join(figures)}")


if __name__ == "__main__":
    main(sys.argv)
