"""Resistive-bridge study of one column: decks, ngspice runs, classes and the controller's verdict.

python3 study/bridge.py [--out build/bridge] [--jobs 3] [--case SITE:OHMS ...]
"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from obeline import bridge  # noqa: E402
from obeline.pattern import WaveformError, Waveforms  # noqa: E402
from study import march  # noqa: E402

SUPPLY_V = 1.45
TEMP_C = -40
PROCESS = "tt"
RAMP_NS = 2.0
EDGE_NS = 0.1
BIAS = "0.15"
MAX_JOBS = 3

RESISTANCES = [1e3, 1e4, 1e5, 1e6, 1e7]
ROW = bridge.BRIDGED_ROW

# bridge sites of the bridged cell, as the two nets of the resistor
SITES = {
    "q_qb": (f"q{ROW}", f"qb{ROW}"),
    "q_vdd": (f"q{ROW}", "vdd"),
    "q_vss": (f"q{ROW}", "vss"),
    "bl_vss": ("bl", "vss"),
    "wl_bl": (f"wl{ROW}", "bl"),
}

# ip blocks of the slice; array.sp and the macro's top level are not part of it
BLOCKS = ["dff", "dff_bank", "clock_gate", "control", "row_enable", "row_decoder", "wordline_gate", "done_gate",
          "bitcell", "replica_cell", "edge_cell", "isolation_driver", "precharge", "write_driver",
          "sense_latch", "sense_amp", "dout_latch", "timing_column", "column"]


def label(ohms):
    for unit, scale in (("M", 1e6), ("k", 1e3)):
        if ohms >= scale:
            return f"{ohms / scale:g}{unit}"
    return f"{ohms:g}"


def cases(selected=None):
    every = [("none", None)] + [(site, ohms) for site in SITES for ohms in RESISTANCES]
    if not selected:
        return every
    chosen = []
    for text in selected:
        site, _, value = text.partition(":")
        match = [case for case in every
                 if case[0] == site and (case[1] is None or label(case[1]) == value)]
        if not match:
            sys.exit(f"no case {text}")
        chosen += match
    return chosen


def case_name(site, ohms):
    return "none" if ohms is None else f"{site}_{label(ohms)}"


def bitcell_with_nodes():
    """ip/bitcell.sp with its storage nodes q and qb as ports."""
    text = (ROOT / "ip/bitcell.sp").read_text()
    header = re.compile(r"^\.subckt bitcell (.*)$", re.MULTILINE)
    found = header.findall(text)
    if len(found) != 1:
        raise SystemExit("ip/bitcell.sp: no single .subckt bitcell line")
    ports = found[0].split()
    body = text.split("\n", 1)[1]
    for node in ("q", "qb"):
        if node in ports or not re.search(rf"\s{node}\s", body):
            raise SystemExit(f"ip/bitcell.sp: node {node} missing or already a port")
    return header.sub(f".subckt bitcell_nodes {' '.join(ports)} q qb", text)


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise SystemExit(f"benches/far_cell_column.sp: '{old}' found {text.count(old)} times")
    return text.replace(old, new)


def column_slice():
    """benches/far_cell_column.sp with every address line driven, a data register on the column,
    the bridged cell as the variant with ports, and the other columns' gates on every wordline."""
    text = (ROOT / "benches/far_cell_column.sp").read_text()
    for line in range(8):
        text = re.sub(rf"^xrp{line} vss ", f"xrp{line} p{line} ", text, flags=re.MULTILINE)
    text = replace_once(text, f"xr{ROW} bl blb wl{ROW} vdd vss bitcell\n",
                        f"xr{ROW} bl blb wl{ROW} vdd vss q{ROW} qb{ROW} bitcell_nodes\n")
    text = replace_once(text, "xcol bl blb vss preb", "xcol bl blb dr15 preb")

    load = re.search(r"^xwl15load vss wl15 (.*)$", text, re.MULTILINE)
    if not load:
        raise SystemExit("benches/far_cell_column.sp: no xwl15load line")
    added = [f"xwl{row}load vss wl{row} {load.group(1)}" for row in range(bridge.ROWS)
             if not re.search(rf"^xwl{row}load ", text, re.MULTILINE)]
    registers = [f"xrd{bit} {'d' if bit == 15 else 'vss'} dclkn dclkp dr{bit} vdd vss dff_bank"
                 for bit in range(16)]
    wires = [f"cdr{bit} dr{bit} vss 3f" for bit in range(15)]
    # The slice's drawn cells carry the bitlines' capacitance in the sign-off, but the study runs
    # them as schematics, so the extracted array's bitline capacitance is added back.
    bitlines = ["cbl_array bl vss 5.8f", "cblb_array blb vss 5.8f", "crbl_array rbl vss 5.9f"]
    return (text + "\n* other wordlines' gates of the other 15 columns\n" + "\n".join(added)
            + "\n\n* data registers, one for this column\n" + "\n".join(registers + wires)
            + "\n\n* bitline wires of the extracted array\n" + "\n".join(bitlines) + "\n")


def pwl(points):
    body = " ".join(f"{time:.4f}n {'{vsup}' if level else '0'}" for time, level in points)
    return f"pwl({body})"


def pin_levels():
    """Level of each input for each rising edge, power-up and closing edges included."""
    period = bridge.PERIOD_NS
    idle = {"ce": 0, "we": 0, "d": 0, **{f"p{line}": 0 for line in range(8)}}
    levels = [dict(idle) for _ in range(bridge.POWER_UP_EDGES)]
    pins = dict(idle)
    for kind, row, data in bridge.OPERATIONS + [("idle", None, None)]:
        pins = dict(pins, ce=int(kind != "idle"), we=int(kind == "write"))
        if kind != "idle":
            pins.update({f"p{line}": 0 for line in range(8)})
            pins[f"p{row % 4}"] = 1
            pins[f"p{4 + row // 4}"] = 1
        if kind == "write":
            pins["d"] = data
        levels.append(pins)
    assert len(levels) == bridge.edge_count() and period > 0
    return levels


def sources():
    period = bridge.PERIOD_NS
    levels = pin_levels()
    lines = []
    clock = [(0.0, 0)]
    for edge in range(1, len(levels) + 1):
        rise = edge * period - EDGE_NS / 2
        clock += [(rise, 0), (rise + EDGE_NS, 1), (rise + period / 2, 1),
                  (rise + period / 2 + EDGE_NS, 0)]
    lines.append(f"vclk clk_source 0 {pwl(clock)}")
    lines.append("rclk clk_source clk 1k")
    for pin in levels[0]:
        points = [(0.0, levels[0][pin])]
        for edge in range(1, len(levels)):
            before, after = levels[edge - 1][pin], levels[edge][pin]
            if before != after:
                start = (edge + 1) * period - period / 2 - EDGE_NS / 2
                points += [(start, before), (start + EDGE_NS, after)]
        lines.append(f"v{pin} {pin}_source 0 {pwl(points)}")
        lines.append(f"r{pin} {pin}_source {pin} 1k")
    return lines


def start_state():
    lines = []
    for row in range(bridge.ROWS):
        q, qb = (f"q{row}", f"qb{row}") if row == ROW else (f"xr{row}.q", f"xr{row}.qb")
        high, low = (q, qb) if bridge.START[row] else (qb, q)
        lines.append(f".ic v({high})={BIAS} v({low})=0")
    lines.append(f".ic v(xcol.hold)={BIAS} v(xcol.set)=0")
    registers = ([f"xrp{line}" for line in range(8)] + ["xrce", "xrwe", "xctl.xdummy"]
                 + [f"xrd{bit}" for bit in range(16)])
    lines += [f".ic v({name}.sb)={BIAS} v({name}.s)=0" for name in registers]
    lines += [f".ic v(xctl.phb)={BIAS} v(xctl.xph.m)=0",
              f".ic v(xcg.mb)={BIAS} v(xcg.m)=0",
              f".ic v(xcga.mb)={BIAS} v(xcga.m)=0"]
    return lines


def saved():
    vectors = ["v(clk)", "v(vdd)", "v(bl)", "v(blb)", "v(sae)", "v(q)", f"v(wl{ROW})"]
    for row in range(bridge.ROWS):
        q, qb = (f"q{row}", f"qb{row}") if row == ROW else (f"xr{row}.q", f"xr{row}.qb")
        vectors += [f"v({q})", f"v({qb})"]
    return " ".join(vectors)


def models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit("PDK_ROOT is not set")
    library = Path(kit) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise SystemExit(f"{library} is missing")
    return f".lib {library} {PROCESS}"


def deck(site, ohms):
    stop = bridge.edge_count() * bridge.PERIOD_NS + bridge.PERIOD_NS / 2
    title = ("obeline_bank bridge study, no bridge" if ohms is None
             else f"obeline_bank bridge study, {site} bridge of {label(ohms)}ohm in row {ROW}")
    lines = [title,
             "* generated by study/bridge.py; do not edit",
             models(),
             ".option klu bypass=1",
             f".temp {TEMP_C}",
             f".param vsup={SUPPLY_V}"]
    lines += [f".include {ROOT / 'ip' / (block + '.sp')}" for block in BLOCKS]
    lines += [".include bitcell_nodes.sp", ".include column_slice.sp", "",
              "* supply ramp, then ce low for two rising edges",
              f"vsupply vdd 0 pwl(0 0 {RAMP_NS}n {{vsup}})",
              "vss vss 0 0",
              f"vlv lv_source 0 pwl(0 0 {RAMP_NS}n {{vsup}})",
              "rlv lv_source lv 1k"]
    lines += sources()
    lines.append("cq q vss 10f")
    if ohms is not None:
        first, second = SITES[site]
        lines += ["", "* the bridge", f"rbridge {first} {second} {ohms:g}"]
    lines += ["", "* start state: checkerboard in the column, registers and latches cleared"]
    lines += start_state()
    lines += ["", f".save {saved()}",
              f".tran 10p {stop:g}n 0 100p uic",
              ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", f"wrdata bridge.data {saved()}", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, site, ohms):
    name = case_name(site, ohms)
    where = folder / name
    where.mkdir(parents=True, exist_ok=True)
    (where / "bitcell_nodes.sp").write_text(
        "* generated by study/bridge.py from ip/bitcell.sp; do not edit\n" + bitcell_with_nodes())
    (where / "column_slice.sp").write_text(
        "* generated by study/bridge.py from benches/far_cell_column.sp; do not edit\n"
        + column_slice())
    (where / "bridge.sp").write_text(deck(site, ohms))
    for old in ("bridge.data", "record.json"):
        (where / old).unlink(missing_ok=True)
    start = time.monotonic()
    with (where / "ngspice.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", "bridge.sp"], cwd=where, stdout=log,
                                stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    text = (where / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted|aborted", text,
                                           re.MULTILINE | re.IGNORECASE):
        return name, None, seconds, f"ngspice failed (exit {result.returncode}), see {where}/ngspice.log"
    try:
        record = bridge.classify(Waveforms(where / "bridge.data"))
    except WaveformError as error:
        return name, None, seconds, str(error)
    (where / "record.json").write_text(json.dumps(asdict(record), indent=1))
    return name, record, seconds, None


def main(argv):
    parser = argparse.ArgumentParser(prog="study/bridge.py")
    parser.add_argument("--out", default="build/bridge")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--case", action="append", help="SITE:OHMS, such as q_vss:10k, or none")
    parser.add_argument("--skip-spice", action="store_true", help="reuse the runs in --out")
    options = parser.parse_args(argv)
    if not 1 <= options.jobs <= MAX_JOBS:
        sys.exit(f"--jobs must be 1 to {MAX_JOBS}")
    folder = (ROOT / options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    chosen = cases(options.case)
    models()
    began = time.monotonic()

    failures = []
    results = {}
    if options.skip_spice:
        for site, ohms in chosen:
            name = case_name(site, ohms)
            try:
                results[name] = bridge.classify(Waveforms(folder / name / "bridge.data"))
            except WaveformError as error:
                failures.append(f"{name}: {error}")
    else:
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            for name, record, seconds, error in pool.map(lambda case: simulate(folder, *case),
                                                         chosen):
                print(f"{name}: {seconds:.0f} s, "
                      + (f"FAILED {error}" if error else ", ".join(record.classes()) or "no fault"),
                      flush=True)
                if error:
                    failures.append(f"{name}: {error}")
                else:
                    results[name] = record

    summary = {"cases": {}}
    for site, ohms in chosen:
        record = results.get(case_name(site, ohms))
        if record:
            summary["cases"][case_name(site, ohms)] = {"site": site, "ohms": ohms,
                                                       "classes": record.classes(),
                                                       "faults": record.faults}
    summary["edges"] = edges_table(summary["cases"])
    (folder / "summary.json").write_text(json.dumps(summary, indent=1))
    print_table(summary["edges"])

    verdicts, error = march.verdicts(folder, results)
    if error:
        failures.append(f"controller: {error}")
    else:
        summary["controller"] = verdicts
        (folder / "summary.json").write_text(json.dumps(summary, indent=1))
        for name, verdict in verdicts.items():
            print(f"{name}: {verdict}")

    print(f"{len(chosen)} cases in {time.monotonic() - began:.0f} s")
    if failures:
        print("\n".join(failures), file=sys.stderr)
        sys.exit(1)


def edges_table(results):
    """Largest resistance that gives each class at each site, with the resistances that do."""
    table = {}
    for site in SITES:
        runs = {case["ohms"]: set(case["classes"]) for case in results.values()
                if case["site"] == site}
        for name in bridge.CLASSES:
            hits = sorted(ohms for ohms, classes in runs.items() if name in classes)
            if hits:
                table.setdefault(site, {})[name] = {"largest": hits[-1], "at": hits}
    return table


def print_table(table):
    for site, classes in table.items():
        for name, entry in classes.items():
            at = " ".join(label(ohms) for ohms in entry["at"])
            print(f"{site:7s} {name:10s} largest {label(entry['largest']):>4s}  (at {at})")


if __name__ == "__main__":
    main(sys.argv[1:])
