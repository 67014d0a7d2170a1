"""Figures of the March C- controller: its Icarus testbench and its flow through OpenROAD.

python3 -m obeline.bist bench compiles and runs benches/bist/march_c_tb.sv in $SIGNOFF_DIR and
prints its output, which ends in `failures = N` and `x_outputs = N`.
python3 -m obeline.bist flow WORK reads the logs of flow/run.sh under WORK and prints
`violations = N`, `setup_slack_ns = X` and `hold_slack_ns = X` for fast mode at 100 MHz, and the
same slacks of low-voltage mode at 50 MHz as lv_setup_slack_ns and lv_hold_slack_ns.
"""

import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

SOURCES = ["benches/bist/march_c_tb.sv", "rtl/march_c.sv", "rtl/obeline_bist.sv",
           "model/obeline_bank_model.sv"]
BENCH_FIGURES = ("failures", "x_outputs")
CORNERS = ("slow", "fast")
LV_CORNERS = ("lv_hot", "lv_cold", "lv_fast")
CHECKS = ("setup", "hold")
RESULTS = Path("results/sky130hd/obeline_bist/base")
LOGS = Path("logs/sky130hd/obeline_bist/base")
REPORTS = Path("reports/sky130hd/obeline_bist/base")


class BistError(Exception):
    pass


def bench_figures(text):
    """The two counts that the testbench prints, each exactly once."""
    values = {}
    for name in BENCH_FIGURES:
        found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BistError(f"{name} is printed {len(found)} times")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise BistError(f"{name} is not a count: {found[0]!r}")
        values[name] = int(found[0])
    return values


def route_violations(text):
    """Violations left by the detailed router's last iteration."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not found:
        raise BistError("the detailed route log gives no count of violations")
    return int(found[-1])


def drc_violations(text):
    """Markers in KLayout's report database of the final GDS."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BistError(f"the DRC report is not readable: {error}")
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise BistError("the DRC report has no list of markers")
    return len(items.findall("item"))


def antenna_violations(text):
    """Nets that break the antenna rule in the final design."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if len(nets) != 1 or len(pins) != 1:
        raise BistError("the antenna check did not report once")
    return int(nets[0])


def constraints_clean(text):
    """check_setup must print nothing: an unclocked register or an unconstrained port would hide paths."""
    match = re.search(r"^check_setup\n(.*?)^slack ", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BistError("check_setup did not run before the slacks")
    if match.group(1).strip():
        raise BistError(f"check_setup reports: {match.group(1).strip().splitlines()[0]}")


def slacks(text, corners=CORNERS):
    """{(corner, check): worst slack in ns} over every path group of the timing log."""
    constraints_clean(text)
    found = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        heading = re.fullmatch(r"slack (\w+) (\w+)", line.strip())
        if not heading:
            continue
        key = (heading.group(1), heading.group(2))
        if key in found:
            raise BistError(f"slack {key[0]} {key[1]} is reported twice")
        rows = lines[index + 1:]
        if len(rows) < 3 or not rows[0].split()[:2] == ["Group", "Slack"] or not set(rows[1]) == {"-"}:
            raise BistError(f"slack {key[0]} {key[1]} has no table")
        values = []
        for row in rows[2:]:
            if not row.strip():
                break
            cells = row.split()
            if len(cells) != 2 or not re.fullmatch(r"-?\d+\.\d+", cells[1]):
                raise BistError(f"slack {key[0]} {key[1]}: unread row {row!r}")
            values.append(float(cells[1]))
        if not values:
            raise BistError(f"slack {key[0]} {key[1]} has no path group")
        found[key] = min(values)
    for corner in corners:
        for check in CHECKS:
            if (corner, check) not in found:
                raise BistError(f"no {check} slack at the {corner} corner")
    return found


def worst_slack(found, check, corners=CORNERS):
    return min(found[(corner, check)] for corner in corners)


def area(text):
    """Design area in um2 and the count of cells other than fill and taps."""
    match = re.search(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.", text, re.MULTILINE)
    if not match:
        raise BistError("no design area")
    counts = dict((name.strip(), int(count)) for name, count in
                  re.findall(r"^  (\S.*?)\s+(\d+)\s+\d+\.\d+$", text, re.MULTILINE))
    if "Total" not in counts:
        raise BistError("no cell count")
    cells = counts["Total"] - counts.get("Fill cell", 0) - counts.get("Tap cell", 0)
    return float(match.group(1)), float(match.group(2)), cells


def read(path):
    if not path.is_file():
        raise BistError(f"{path} is missing")
    return path.read_text(errors="replace")


def flow_figures(work):
    work = Path(work)
    timing = read(work / "timing.log")
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (work / RESULTS / name).is_file():
            raise BistError(f"the flow wrote no {name}")
    routing = route_violations(read(work / LOGS / "5_2_route.log"))
    drc = drc_violations(read(work / REPORTS / "6_drc.lyrdb"))
    antennas = antenna_violations(timing)
    found = slacks(timing)
    found_lv = slacks(read(work / "timing_lv.log"), LV_CORNERS)
    design_area, utilization, cells = area(timing)
    return {"routing": routing, "drc": drc, "antennas": antennas, "slacks": found, "slacks_lv": found_lv,
            "area_um2": design_area, "utilization_pct": utilization, "cells": cells}


def run_bench(root, folder):
    compiled = folder / "march_c_tb.vvp"
    sources = [str(root / name) for name in SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BistError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, cwd=folder)
    print(result.stdout, end="")
    if result.returncode != 0:
        raise BistError(f"vvp failed with status {result.returncode}:\n{result.stderr}")
    return bench_figures(result.stdout)


def main(argv):
    try:
        if argv[1:] == ["bench"]:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                sys.exit("SIGNOFF_DIR is not set")
            run_bench(Path.cwd(), Path(folder))
        elif len(argv) == 3 and argv[1] == "flow":
            values = flow_figures(argv[2])
            for (corner, check), slack in sorted(values["slacks"].items()) + sorted(values["slacks_lv"].items()):
                print(f"{check} slack at the {corner} corner: {slack:.3f} ns")
            print(f"design area {values['area_um2']:g} um2 at {values['utilization_pct']:g}% utilization, "
                  f"{values['cells']} cells besides fill and taps")
            print(f"violations: {values['routing']} after detailed routing, {values['drc']} in KLayout's DRC "
                  f"of the GDS, {values['antennas']} antenna")
            print(f"violations = {values['routing'] + values['drc'] + values['antennas']}")
            print(f"setup_slack_ns = {worst_slack(values['slacks'], 'setup'):.3f}")
            print(f"hold_slack_ns = {worst_slack(values['slacks'], 'hold'):.3f}")
            print(f"lv_setup_slack_ns = {worst_slack(values['slacks_lv'], 'setup', LV_CORNERS):.3f}")
            print(f"lv_hold_slack_ns = {worst_slack(values['slacks_lv'], 'hold', LV_CORNERS):.3f}")
        else:
            sys.exit("usage: python3 -m obeline.bist bench | flow WORK")
    except BistError as error:
        sys.exit(f"bist: {error}")


if __name__ == "__main__":
    main(sys.argv)
