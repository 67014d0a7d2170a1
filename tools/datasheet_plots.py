#!/usr/bin/env python3
"""Datasheet figures from the runs of `make plots`: datasheet_plots.py RUNS IMAGES.

RUNS holds the output folders of `signoff sim` for access_fast, access_lv, rnm and hold, each with
the command's printed log beside it (access_fast.log and so on).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from obeline.butterfly import Q, QB, SWEEP_FILES, read_wrdata  # noqa: E402
from obeline.window import printed_figures  # noqa: E402
from plot import Plot  # noqa: E402


def access_points(log, bench):
    """{(temp, supply): t_access_ns} at tt from the lines that `signoff sim` prints."""
    points = {}
    for corner, settings, figures in printed_figures(Path(log).read_text(), bench):
        supply = settings.get("vdd", settings.get("vlv"))
        if corner != "tt" or supply is None or "temp" not in settings or "t_access_ns" not in figures:
            raise ValueError(f"{log}: a {bench} run at {corner} {settings} without the sweep's settings")
        points[(settings["temp"], supply)] = figures["t_access_ns"]
    return points


def access_plot(log, bench, supply, title, png, yrange):
    points = access_points(log, bench)
    supplies = sorted({key[1] for key in points})
    temps = sorted({key[0] for key in points})
    plot = Plot(title, "temperature (C)", "clock to q (ns)", (-50, 130), yrange)
    for volts in supplies:
        ys = []
        for temp in temps:
            key = (temp, volts)
            if key not in points:
                raise ValueError(f"{log}: no point at {temp} C and {volts} V")
            ys.append(points[key])
        plot.line(temps, ys, f"{supply} {volts:g} V")
    plot.save(str(png))


def butterfly_plot(folder, bench, title, png, supply):
    plot = Plot(title, "v(q) (V)", "v(qb) (V)", (0, supply), (0, supply))
    runs = sorted(Path(folder, "spec", bench).iterdir())
    if not runs:
        raise ValueError(f"{folder}: no run of {bench}")
    for run in runs:
        corner = run.name.split("_")[0]
        forward = read_wrdata(run / SWEEP_FILES["q"], [Q, QB])
        backward = read_wrdata(run / SWEEP_FILES["qb"], [Q, QB])
        xs = list(forward[Q]) + [None] + list(backward[Q])
        ys = list(forward[QB]) + [None] + list(backward[QB])
        plot.line(xs, ys, corner)
    plot.save(str(png))


def main():
    runs, images = Path(sys.argv[1]), Path(sys.argv[2])
    access_plot(runs / "access_fast.log", "read_fast", "vdd",
                "Read access, fast mode, tt, 10 fF on q", images / "access_fast.png", (1.0, 3.0))
    access_plot(runs / "access_lv.log", "read_lv", "vlv",
                "Read access, low-voltage mode, tt, 10 fF on q", images / "access_lv.png", (2.0, 6.0))
    butterfly_plot(runs / "rnm", "rnm", "Read butterfly, 1.45 V, -40 C", images / "butterfly_read.png", 1.45)
    butterfly_plot(runs / "hold", "hold", "Hold butterfly, 1.2 V, 125 C", images / "butterfly_hold.png", 1.2)


if __name__ == "__main__":
    main()
