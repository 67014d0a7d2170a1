"""Parameters of the real-number model from block runs, and the model against the transistors.

python3 -m obeline.model runs, in $SIGNOFF_DIR at the corner that signoff sets, the far column
slice in both modes, the model in Icarus with the parameters taken from them, and a read of the
whole macro in both modes, and prints `name = value` lines.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .pattern import WaveformError, Waveforms, supply
from .pattern import figures as macro_figures
from .sequence import BENCHES

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "obeline_bank_model.sv"
TESTBENCH = ROOT / "model" / "obeline_bank_model_tb.sv"


class ModelError(Exception):
    pass


# drawn replica cells on each replica wordline
REPLICA_CELLS = 2


@dataclass(frozen=True)
class Mode:
    period_ns: float
    column_deck: str
    read_deck: str
    replica_cells: int


# rwla and rwlb in fast mode, rwla alone in low-voltage mode
MODES = {
    "fast": Mode(10.0, "benches/far_cell_fast.sp", "benches/read_fast.sp", 2 * REPLICA_CELLS),
    "lv": Mode(20.0, "benches/far_cell_lv.sp", "benches/read_lv.sp", REPLICA_CELLS),
}

# far column slice: rising edges 3 to 6 read words 14, 15, 14 and 15 of the last column,
# which holds 1 in word 14 and 0 in word 15, so bl falls on a read of word 15
FAR_READ_EDGE = 6
NEAR_READ_EDGE = 5
COLUMN_EDGES = 7

# probe cells read at the end of the idle cycles, with their lines held at the supply
PROBE_TIME_NS = {"fast": 9.0, "lv": 19.0}

PROBES = """
* cell current probes: a data cell holding 0 and a replica cell, wordline and lines at the supply
vprobe_wl probe_wl 0 pwl(0 0 3n 0 3.2n {vsup})
vprobe_cell vdd probe_bl 0
xprobe_cell probe_bl vdd probe_wl vdd vss bitcell
vprobe_rep vdd probe_rbl 0
xprobe_rep probe_rbl probe_wl vdd vss replica_cell
.ic v(xprobe_cell.q)=0 v(xprobe_cell.qb)=0.15
"""

COLUMN_NODES = ["clk", "vdd", "bl", "blb", "sae", "q", "wl15", "rwla", "rbl", "xctl.det"]
COLUMN_CURRENTS = ["i(vprobe_cell)", "i(vprobe_rep)"]


def _absolute_includes(text):
    def replace(match):
        path = Path(match.group(2))
        return match.group(1) + str(path if path.is_absolute() else ROOT / path)
    return re.sub(r"(?im)^(\.include\s+)(\S+)", replace, text)


def place_deck(source, header, netlist):
    """A deck of the project with the corner's header and netlist ahead of its own includes."""
    text = (ROOT / source).read_text()
    title, _, body = text.partition("\n")
    if not body.strip():
        raise ModelError(f"{source}: empty deck")
    return f"{title}\n.include {header}\n.include {netlist}\n" + _absolute_includes(body)


def _replace_line(text, prefix, line, source):
    pattern = re.compile(rf"(?im)^{re.escape(prefix)}.*$")
    if len(pattern.findall(text)) != 1:
        raise ModelError(f"{source}: expected one line starting with {prefix}")
    return pattern.sub(lambda _: line, text)


SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6}


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum]?)[a-z]*", text.lower())
    if not match:
        raise ModelError(f"{text} is not a value")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def net_capacitance(text, nets, subckt=None):
    """Capacitance on each net, in fF, from the capacitors of a netlist or of one subcircuit."""
    if subckt:
        match = re.search(rf"(?ims)^\.subckt\s+{subckt}\s.*?^\.ends", text)
        if not match:
            raise ModelError(f"no subcircuit {subckt}")
        text = match.group(0)
    total = dict.fromkeys(nets, 0.0)
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        for node in fields[1:3]:
            if node in total:
                total[node] += spice_value(fields[3]) * 1e15
    return total


# The wordlines that rise in the slice's reads carry a wire load written into the slice from the
# extracted array. Any part of the array's capacitance that the slice's wire load and its own drawn
# cells leave out is added here, so a changed drawing still reaches the model.
SLICE = "benches/far_cell_column.sp"
WORDLINES = {"wl14": ("bitcell", "wl", 1), "wl15": ("bitcell", "wl", 1),
             "rwla": ("replica_cell", "wl", REPLICA_CELLS),
             "rwlb": ("replica_cell", "wl", REPLICA_CELLS)}
# rounding of the slice's written loads
LOAD_TOLERANCE_FF = 1.0


def wordline_loads(netlist):
    text = Path(netlist).read_text()
    extracted = net_capacitance(text, list(WORDLINES), subckt="array")
    estimated = net_capacitance((ROOT / SLICE).read_text(), list(WORDLINES))
    lines = ["* wordline wire loads of the extracted array that the slice leaves out"]
    for net, (cell, port, count) in WORDLINES.items():
        drawn = count * net_capacitance(text, [port], subckt=cell)[port]
        extra = extracted[net] - estimated[net] - drawn
        if extracted[net] <= 0 or extra < -LOAD_TOLERANCE_FF:
            raise ModelError(f"{net}: {extracted[net]:.2f} fF extracted against "
                             f"{estimated[net]:.2f} fF in {SLICE} and {drawn:.2f} fF of its drawn cells")
        lines.append(f"cextracted_{net} {net} vss {max(extra, 0.0):.3f}f")
    return "\n".join(lines) + "\n"


def column_deck(mode, header, netlist):
    source = MODES[mode].column_deck
    text = place_deck(source, header, netlist)
    saved = " ".join(f"v({node})" for node in COLUMN_NODES) + " " + " ".join(COLUMN_CURRENTS)
    text = _replace_line(text, ".save", f".save {saved}", source)
    text = _replace_line(text, "wrdata", f"wrdata column_{mode}.data {saved}", source)
    extra = PROBES + wordline_loads(netlist)
    text = _replace_line(text, ".tran", extra + _find_line(text, ".tran", source), source)
    return text


def _find_line(text, prefix, source):
    lines = [line for line in text.splitlines() if line.lower().startswith(prefix)]
    if len(lines) != 1:
        raise ModelError(f"{source}: expected one line starting with {prefix}")
    return lines[0]


def read_deck(mode, header, netlist):
    return place_deck(MODES[mode].read_deck, header, netlist)


def run_ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = Path(folder) / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE):
            raise ModelError(f"{name}: {line.strip()}")


def _first(waves, name, level, start_ns, stop_ns, rising):
    times = waves.crossings(name, level, start_ns, stop_ns, rising)
    if not times:
        edge = "rise" if rising else "fall"
        raise WaveformError(f"{name} does not {edge} through {level:.3f} V "
                            f"between {start_ns:.2f} and {stop_ns:.2f} ns")
    return times[0]


def _meeting(waves, falling, rising, start_ns, stop_ns):
    """First time at which a falling waveform meets a rising one."""
    difference = waves[falling] - waves[rising]
    inside = np.nonzero((waves.time >= start_ns) & (waves.time < stop_ns))[0]
    for i, j in zip(inside[:-1], inside[1:]):
        if difference[i] > 0 >= difference[j]:
            fraction = difference[i] / (difference[i] - difference[j])
            return float(waves.time[i] + fraction * (waves.time[j] - waves.time[i]))
    raise WaveformError(f"{falling} never falls below {rising} "
                        f"between {start_ns:.2f} and {stop_ns:.2f} ns")


def _steepest_fall(waves, name, start_ns, stop_ns):
    """Largest falling slope in V/ns, over steps of at least 5 ps."""
    inside = (waves.time >= start_ns) & (waves.time <= stop_ns)
    time, value = waves.time[inside], waves[name][inside]
    if time.size < 3:
        raise WaveformError(f"no samples of {name} between {start_ns:.2f} and {stop_ns:.2f} ns")
    grid = np.arange(time[0], time[-1], 0.005)
    slope = -np.diff(np.interp(grid, time, value)) / 0.005
    steepest = float(np.max(slope))
    if steepest <= 0:
        raise WaveformError(f"{name} does not fall between {start_ns:.2f} and {stop_ns:.2f} ns")
    return steepest


def column_parameters(mode, waves):
    """The model's parameters for one mode, from a run of the far column slice."""
    period = MODES[mode].period_ns
    level = supply(waves)
    half = level / 2
    edges = waves.crossings("clk", half, 0.0, waves.time[-1], rising=True)
    if len(edges) != COLUMN_EDGES:
        raise WaveformError(f"{len(edges)} clock edges for {COLUMN_EDGES}")

    # read of word 15 after word 14: bl falls, blb holds
    clock = edges[FAR_READ_EDGE - 1]
    stop = clock + period
    wordline = _first(waves, "wl15", half, clock, stop, True)
    wordline_high = _first(waves, "wl15", 0.9 * level, clock, stop, True)
    replica_wordline = _first(waves, "rwla", half, clock, stop, True)
    trip = _meeting(waves, "rbl", "xctl.det", replica_wordline - 0.5, stop)
    detector = _first(waves, "xctl.det", half, clock, stop, True)
    sense = _first(waves, "sae", half, clock, stop, True)
    output = _first(waves, "q", half, sense, stop, False)

    cell = waves.at("i(vprobe_cell)", PROBE_TIME_NS[mode]) * 1e6
    replica = waves.at("i(vprobe_rep)", PROBE_TIME_NS[mode]) * 1e6
    if cell <= 0 or replica <= 0:
        raise WaveformError(f"cell currents of {cell:.1f} and {replica:.1f} uA")
    slope = _steepest_fall(waves, "bl", wordline, sense + 0.5)
    replica_cells = MODES[mode].replica_cells
    replica_slope = _steepest_fall(waves, "rbl", replica_wordline, detector)

    parameters = {
        "VSUP": level,
        "T_CLK_WL": wordline - clock,
        "T_WL_RISE": wordline_high - wordline,
        "T_RWL_LEAD": wordline - replica_wordline,
        "C_BL": cell / slope,
        "C_RBL": replica_cells * replica / replica_slope,
        "K": replica_cells,
        "I_CELL": cell,
        "I_REP": replica,
        "DV_DET": level - waves.at("rbl", trip),
        "T_DET": detector - trip,
        "T_DET_SAE": sense - detector,
    }

    # the read of word 14 before it raises q, so the slower edge of q sets the delay
    near = edges[NEAR_READ_EDGE - 1]
    near_sense = _first(waves, "sae", half, near, near + period, True)
    near_output = _first(waves, "q", half, near_sense, near + period, True)
    parameters["T_SAE_Q"] = max(output - sense, near_output - near_sense)

    # for the comparison only: the slice's own replica time, wordline to sae and differential
    measured = {
        "t_rbl_ns": detector - replica_wordline,
        "t_wl_sae_ns": sense - wordline,
        "dv_pct": (waves.at("blb", sense) - waves.at("bl", sense)) / level * 100,
        "t_access_ns": max(output - clock, near_output - near),
    }
    for name, value in parameters.items():
        if not np.isfinite(value) or (value <= 0 and name != "T_RWL_LEAD"):
            raise WaveformError(f"{mode} mode: {name} = {value}")
    return parameters, measured


def model_figures(parameters, folder):
    """Run the model's testbench in Icarus with the parameters of both modes."""
    top = "obeline_bank_model_tb"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(Path(folder) / "model.vvp")]
    for mode, values in parameters.items():
        suffix = mode.upper()
        for name, value in values.items():
            command += ["-P", f"{top}.{name}_{suffix}={value:.6g}"]
    command += [str(MODEL), str(TESTBENCH)]
    (Path(folder) / "model.cmd").write_text(" ".join(command) + "\n")
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(Path(folder) / "model.vvp")], capture_output=True,
                         text=True)
    (Path(folder) / "model.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ModelError(f"vvp exited with {ran.returncode}")
    return parse_figures(ran.stdout)


FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
MODEL_FIGURES = ["t_model_fast_ns", "t_model_lv_ns", "t_wl_sae_fast_ns", "t_wl_sae_lv_ns",
                 "dv_model_fast_pct", "dv_model_lv_pct", "model_errors"]


def parse_figures(text):
    """The testbench's `name = value` lines; every expected figure must be there, once and finite."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in values:
            raise ModelError(f"{name} printed twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ModelError(f"{name} = {value} is not a number") from None
        if not np.isfinite(values[name]):
            raise ModelError(f"{name} = {value} is not finite")
    missing = [name for name in MODEL_FIGURES if name not in values]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    return values


def check_differential(model):
    """A differential at or below zero has sae ahead of the far cell's current, a failed read."""
    for mode in ("fast", "lv"):
        value = model[f"dv_model_{mode}_pct"]
        if value <= 0:
            raise ModelError(f"{mode} mode: the model's differential at sae is {value:.2f}%, "
                             f"sae rises before the far cell conducts")


def access_error(model_ns, transistor_ns):
    """The worse of the modes' |model - transistor| / transistor, in percent."""
    errors = []
    for mode in ("fast", "lv"):
        if transistor_ns[mode] <= 0 or model_ns[mode] <= 0:
            raise ModelError(f"{mode} mode: access of {model_ns[mode]} ns against "
                             f"{transistor_ns[mode]} ns")
        errors.append(abs(model_ns[mode] - transistor_ns[mode]) / transistor_ns[mode] * 100)
    return max(errors)


def transistor_access(mode, folder):
    name = f"read_{mode}"
    values, missing = macro_figures(BENCHES[name], Waveforms(Path(folder) / f"{name}.data"))
    if values["errors"]:
        raise ModelError(f"{name}: {values['errors']} wrong bits")
    return values["t_access_ns"]


def run(folder, header, netlist):
    parameters, slice_figures = {}, {}
    for mode in MODES:
        run_ngspice(column_deck(mode, header, netlist), folder, f"column_{mode}")
        parameters[mode], slice_figures[mode] = column_parameters(
            mode, Waveforms(Path(folder) / f"column_{mode}.data"))

    model = model_figures(parameters, folder)
    if model["model_errors"]:
        raise ModelError(f"the model read {int(model['model_errors'])} words wrong")
    check_differential(model)

    transistor = {}
    for mode in MODES:
        run_ngspice(read_deck(mode, header, netlist), folder, f"read_{mode}")
        transistor[mode] = transistor_access(mode, folder)

    model_ns = {mode: model[f"t_model_{mode}_ns"] for mode in MODES}
    figures = {
        "access_err_pct": access_error(model_ns, transistor),
        "t_model_fast_ns": model_ns["fast"],
        "t_xtor_fast_ns": transistor["fast"],
        "t_model_lv_ns": model_ns["lv"],
        "t_xtor_lv_ns": transistor["lv"],
        "dv_model_fast_pct": model["dv_model_fast_pct"],
        "dv_model_lv_pct": model["dv_model_lv_pct"],
    }
    return figures, parameters, slice_figures


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python3 -m obeline.model")
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"{', '.join(missing)} not set")
    folder, header, netlist = (os.environ[name] for name in names)
    try:
        figures, parameters, slice_figures = run(folder, header, netlist)
    except (ModelError, WaveformError) as error:
        sys.exit(f"model: {error}")

    with (Path(folder) / "parameters.txt").open("w") as handle:
        for mode in MODES:
            for name, value in parameters[mode].items():
                handle.write(f"{name}_{mode.upper()} = {value:.6g}\n")
            for name, value in slice_figures[mode].items():
                handle.write(f"slice_{name}_{mode} = {value:.6g}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv)
