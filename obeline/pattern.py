"""Figures of the macro benches, from the waveforms that their decks write.

python3 -m obeline.pattern BENCH reads $SIGNOFF_DIR/BENCH.data (for the stretch bench,
stretch_fast.data and stretch_lv.data) and prints `name = value` lines.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .sequence import BENCHES, BITS, WORDS, Bench

SAMPLE_BEFORE_EDGE_NS = 0.2
FAR_COLUMN = BITS - 1


class WaveformError(Exception):
    pass


class MissingEvent(WaveformError):
    """An edge that the circuit never made, so a figure timed from it has no value."""


class Waveforms:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise WaveformError(f"{path}: no such waveform file")
        with path.open() as handle:
            header = handle.readline().split()
            try:
                values = np.loadtxt(handle, ndmin=2)
            except ValueError as error:
                raise WaveformError(f"{path}: unreadable data ({error})") from None
        if not header or header[0] != "time":
            raise WaveformError(f"{path}: header does not start with time")
        if values.shape[0] < 2 or values.shape[1] != len(header):
            raise WaveformError(f"{path}: {values.shape} values under {len(header)} names")
        if not np.all(np.isfinite(values)):
            raise WaveformError(f"{path}: values that are not finite")
        self.time = values[:, 0] * 1e9
        if np.any(np.diff(self.time) <= 0):
            raise WaveformError(f"{path}: time does not increase")
        self.columns = {self._name(name): values[:, i] for i, name in enumerate(header)}

    @staticmethod
    def _name(name):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            return name[2:-1]
        return name

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise WaveformError(f"no waveform {name}") from None

    def at(self, name, time_ns):
        if not self.time[0] <= time_ns <= self.time[-1]:
            raise WaveformError(f"{time_ns} ns lies outside the run")
        return float(np.interp(time_ns, self.time, self[name]))

    def crossings(self, name, level, start_ns, stop_ns, rising=None):
        """Times at which a waveform crosses level within [start_ns, stop_ns)."""
        signal = self[name] - level
        inside = (self.time >= start_ns) & (self.time < stop_ns)
        index = np.nonzero(inside)[0]
        if index.size < 2:
            return []
        signal, time = signal[index], self.time[index]
        above = signal > 0
        times = []
        for i in np.nonzero(above[1:] != above[:-1])[0]:
            if rising is not None and above[i + 1] != rising:
                continue
            fraction = signal[i] / (signal[i] - signal[i + 1])
            times.append(float(time[i] + fraction * (time[i + 1] - time[i])))
        return times


def supply(waves):
    level = float(np.median(waves["vdd"]))
    if level < 0.5:
        raise WaveformError(f"supply at {level} V")
    return level


def clock_edges(bench, waves, level):
    edges = waves.crossings("clk", level / 2, 0.0, waves.time[-1], rising=True)
    if len(edges) != len(bench.accesses):
        raise WaveformError(f"{len(edges)} clock edges for {len(bench.accesses)} accesses")
    return edges + [len(bench.accesses) * bench.period_ns + bench.period_ns]


def sample_time(waves, edges, index):
    return min(edges[index + 1], waves.time[-1]) - SAMPLE_BEFORE_EDGE_NS


def moved_bits(waves, level, edges, index, held):
    """q bits that leave the held value at any time point of access index, up to its sample."""
    inside = (waves.time >= edges[index]) & (waves.time <= sample_time(waves, edges, index))
    return {bit for bit in range(BITS)
            if np.any((waves[f"q{bit}"][inside] > level / 2) != bool((held >> bit) & 1))}


def count_errors(bench, waves, level, edges):
    """Wrong q bits just before the next edge, and any q bit that moves while it must hold.

    Accesses before q is first defined are not judged."""
    errors = 0
    expected = bench.expected_q()
    held = bench.start_q
    for index, access in enumerate(bench.accesses):
        if expected[index] is None:
            continue
        sample = sample_time(waves, edges, index)
        wrong = {bit for bit in range(BITS)
                 if int(waves.at(f"q{bit}", sample) > level / 2) != (expected[index] >> bit) & 1}
        if access.kind != "read" and held is not None:
            wrong |= moved_bits(waves, level, edges, index, held)
        errors += len(wrong)
        held = expected[index]
    return errors


def write_q_moves(bench, waves, level, edges):
    """q bits that leave the held value at any time point of a write or idle cycle."""
    moves = 0
    expected = bench.expected_q()
    held = bench.start_q
    for index, access in enumerate(bench.accesses):
        if access.kind != "read" and held is not None:
            moves += len(moved_bits(waves, level, edges, index, held))
        held = expected[index]
    return moves


def sae_overruns(bench, waves, level, edges):
    """Accesses whose sense enable is still high just before the next clock edge."""
    overruns = 0
    for index in range(len(bench.accesses)):
        if waves.at("xbank.sae", sample_time(waves, edges, index)) > level / 2:
            overruns += 1
    return overruns


def access_time(bench, waves, level, edges):
    """Clock to the last q bit at 50%, worst over the measured reads.

    A bit that never arrives within its cycle makes the access a whole period, the least it can be."""
    worst = None
    expected = bench.expected_q()
    for index in bench.measured_reads():
        before = expected[index - 1]
        last = edges[index]
        for bit in range(BITS):
            if not (before ^ expected[index]) >> bit & 1:
                continue
            rising = bool(expected[index] >> bit & 1)
            times = waves.crossings(f"q{bit}", level / 2, edges[index], edges[index + 1], rising)
            last = max(last, times[0] if times else edges[index] + bench.period_ns)
        worst = max(worst or 0.0, last - edges[index])
    if worst is None:
        raise WaveformError(f"{bench.name} has no measured read")
    return worst


def sense_time(waves, level, edges, index):
    times = waves.crossings("xbank.sae", level / 2, edges[index], edges[index + 1], rising=True)
    if not times:
        raise MissingEvent(f"sense enable never rises in access {index}")
    return times[0]


def far_differential(bench, waves, level, edges):
    """Signed differential of the far column at sense enable, in percent of the supply.

    The line that should stay high minus the line that should fall, so a swapped pair reads negative."""
    worst = None
    contents = bench.contents()
    for index in bench.far_reads():
        when = sense_time(waves, level, edges, index)
        bit = contents[index][WORDS - 1] >> FAR_COLUMN & 1
        high, low = ("xbank.bl15", "xbank.blb15") if bit else ("xbank.blb15", "xbank.bl15")
        differential = (waves.at(high, when) - waves.at(low, when)) / level * 100
        worst = differential if worst is None else min(worst, differential)
    if worst is None:
        raise WaveformError(f"{bench.name} has no measured read of word {WORDS - 1}")
    return worst


def wordline_to_sense(bench, waves, level, edges):
    index = bench.far_reads()[-1]
    rise = waves.crossings("xbank.wl15", level / 2, edges[index], edges[index + 1], rising=True)
    if not rise:
        raise MissingEvent(f"wordline 15 never rises in access {index}")
    return sense_time(waves, level, edges, index) - rise[0], rise[0] - edges[index]


def supply_current(bench, waves, first, last, edges):
    """Mean supply current over whole cycles first to last - 1, in uA."""
    start, stop = edges[first], edges[last]
    inside = (waves.time >= start) & (waves.time <= stop)
    time = waves.time[inside]
    current = -waves["i(vsupply)"][inside]
    if time.size < 2:
        raise WaveformError("no samples for the supply current")
    charge = np.sum((current[1:] + current[:-1]) / 2 * np.diff(time))
    return charge / (time[-1] - time[0]) * 1e6


def idle_cycles(bench):
    """The trailing idle accesses, less the first, which still ends the access before it."""
    stop = len(bench.accesses)
    start = stop
    while start > 0 and bench.accesses[start - 1].kind == "idle":
        start -= 1
    if stop - start < 3:
        raise WaveformError(f"{bench.name} ends with fewer than three idle cycles")
    return start + 1, stop


def alternating_cycles(bench):
    """The longest run of accesses that alternate write and read, starting with a write."""
    kinds = [access.kind for access in bench.accesses]
    best = (0, 0)
    for start, kind in enumerate(kinds):
        if kind != "write":
            continue
        stop = start
        while stop < len(kinds) and kinds[stop] == ("write", "read")[(stop - start) % 2]:
            stop += 1
        stop = start + (stop - start) // 2 * 2
        if stop - start > best[1] - best[0]:
            best = (start, stop)
    if best[1] - best[0] < 2:
        raise WaveformError(f"{bench.name} has no alternating writes and reads")
    return best


def figures(bench: Bench, waves: Waveforms):
    """Figures of one run, and the reason for each figure that a missing edge left without a value."""
    level = supply(waves)
    edges = clock_edges(bench, waves, level)
    result = {
        "errors": count_errors(bench, waves, level, edges),
        "t_access_ns": access_time(bench, waves, level, edges),
        "write_q_moves": write_q_moves(bench, waves, level, edges),
        "sae_overruns": sae_overruns(bench, waves, level, edges),
    }
    missing = {}

    # timed from sae and wl15, which a broken circuit may never raise
    try:
        result["dv_far_pct"] = far_differential(bench, waves, level, edges)
    except MissingEvent as error:
        missing["dv_far_pct"] = str(error)
    try:
        result["t_wl_sae_ns"], result["t_clk_wl_ns"] = wordline_to_sense(bench, waves, level, edges)
    except MissingEvent as error:
        missing["t_wl_sae_ns"] = missing["t_clk_wl_ns"] = str(error)

    if bench.name == "pattern_fast":
        first, last = alternating_cycles(bench)
        result["idd_ua"] = supply_current(bench, waves, first, last, edges)
    if bench.name == "power_up":
        first, last = idle_cycles(bench)
        result["idle_ua"] = supply_current(bench, waves, first, last, edges)
    return result, missing


PRINTED = {
    "pattern_fast": ["errors", "t_access_ns", "dv_far_pct", "idd_ua", "write_q_moves", "sae_overruns"],
    "pattern_lv": ["errors", "t_access_ns", "dv_far_pct", "write_q_moves", "sae_overruns"],
    "read_fast": ["t_access_ns", "dv_far_pct", "t_wl_sae_ns", "t_clk_wl_ns", "errors"],
    "read_lv": ["t_access_ns", "dv_far_pct", "t_wl_sae_ns", "t_clk_wl_ns", "errors"],
    "heavy_load": ["errors", "t_access_ns", "sae_overruns"],
    "power_up": ["errors", "t_access_ns", "write_q_moves", "sae_overruns", "idle_ua"],
    "mode_switch": ["errors", "t_access_ns", "write_q_moves", "sae_overruns"],
    "window_fast": ["errors", "t_access_ns"],
    "window_lv": ["errors", "t_access_ns"],
}


def stretch(folder):
    bench = BENCHES["stretch"]
    times = {}
    for mode in ("fast", "lv"):
        waves = Waveforms(Path(folder) / f"stretch_{mode}.data")
        level = supply(waves)
        times[mode], _ = wordline_to_sense(bench, waves, level, clock_edges(bench, waves, level))
        if times[mode] <= 0:
            raise WaveformError(f"sense enable ahead of the wordline in {mode} mode")
    return {"t_wl_sae_fast_ns": times["fast"], "t_wl_sae_lv_ns": times["lv"],
            "stretch_ratio": times["lv"] / times["fast"]}


def main(argv):
    if len(argv) != 2 or argv[1] not in list(PRINTED) + ["stretch"]:
        sys.exit("usage: python3 -m obeline.pattern " + "|".join(list(PRINTED) + ["stretch"]))
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    name = argv[1]
    missing = {}
    try:
        if name == "stretch":
            values = stretch(folder)
            names = list(values)
        else:
            values, missing = figures(BENCHES[name], Waveforms(Path(folder) / f"{name}.data"))
            names = PRINTED[name]
    except WaveformError as error:
        sys.exit(f"{name}: {error}")

    # a figure without a value is left out, so that its row has none and fails
    for key in names:
        if key in missing:
            print(f"{name}: no {key}, {missing[key]}", file=sys.stderr)
            continue
        value = values[key]
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv)
