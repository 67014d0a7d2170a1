"""Writes the input waveforms and start state of each macro bench.

python3 -m obeline.stimulus OUTDIR writes OUTDIR/BENCH.sp for every bench in obeline.sequence.
"""

import sys
from pathlib import Path

from .sequence import BENCHES, BITS, WORDS

EDGE_NS = 0.1
SOURCE_OHMS = "1k"

# The supply ramps from 0 V and the transient starts with uic, so every node starts at 0 V.
# Each storage element gets a small bias on the node that must end high, so that it resolves
# in the set direction as the supply rises. The registers and latches of the periphery get a
# larger one: both of their nodes rise together until their devices turn on late in the ramp
# (near 1.3 V at ss and -40 C), and 0.15 V left too little between them to outweigh mismatch.
CELL_BIAS = "0.15"
LATCH_BIAS = "0.4"

# storage element node pairs, the first high for a stored 1; the array and the column strip are
# simulated from their extractions, whose nets are flat (xr0c0/q becomes xr0c0_q)
CELL_NODES = ("xbank.xarr.xr{row}c{column}_q", "xbank.xarr.xr{row}c{column}_qb")
OUTPUT_LATCHES = [f"xbank.xstrip.xcol{column}_" for column in range(BITS)]
TIMING_LATCH = "xbank.xstrip.xtim_"
REGISTERS = ([f"xbank.xrp{line}" for line in range(8)] + ["xbank.xrce", "xbank.xrwe"]
             + [f"xbank.xrd{bit}" for bit in range(BITS)] + ["xbank.xctl.xdummy"])
PHASE_LATCH = ("xbank.xctl.xph.m", "xbank.xctl.phb")
# each clock gate's enable latch holds ce and its enable: the address bank's gate ce alone, the
# data bank's ce and we
CLOCK_GATE_LATCHES = {"xbank.xcga": ("ce",), "xbank.xcg": ("ce", "we")}


def edge_time(bench, index):
    return (index + 1) * bench.period_ns


def input_levels(bench):
    """Pin levels (0 or 1) during each access, in the order of the accesses."""
    levels = []
    address, data = 0, 0
    for access in bench.accesses:
        if access.kind != "idle":
            address = access.word
        if access.kind == "write":
            data = access.data
        pins = {"ce": int(access.kind != "idle"), "we": int(access.kind == "write")}
        pins.update({f"a{bit}": (address >> bit) & 1 for bit in range(4)})
        pins.update({f"d{bit}": (data >> bit) & 1 for bit in range(BITS)})
        levels.append(pins)
    return levels


def pwl(points):
    body = " ".join(f"{timestamp(time)} {'{vsup}' if level else '0'}" for time, level in points)
    return f"pwl({body})"


def timestamp(time):
    """A time in ns, or (time, True) for a time less the deck parameter shift."""
    if isinstance(time, tuple):
        return f"{{({time[0]:.4f}-shift)*1e-9}}"
    return f"{time:.4f}n"


def pin_points(bench, levels, pin):
    half = bench.period_ns / 2
    points = [(0.0, levels[0][pin])]
    for index in range(1, len(levels)):
        before, after = levels[index - 1][pin], levels[index][pin]
        if before == after:
            continue
        if bench.shifted:
            start = edge_time(bench, index) - EDGE_NS / 2
            points += [((start, True), before), ((start + EDGE_NS, True), after)]
        else:
            start = edge_time(bench, index) - half - EDGE_NS / 2
            points += [(start, before), (start + EDGE_NS, after)]
    return points


def clock_points(bench):
    points = [(0.0, 0)]
    for index in range(len(bench.accesses)):
        rise = edge_time(bench, index) - EDGE_NS / 2
        fall = rise + bench.period_ns / 2
        points += [(rise, 0), (rise + EDGE_NS, 1), (fall, 1), (fall + EDGE_NS, 0)]
    return points


def biased(pair, bit, bias=LATCH_BIAS):
    high, low = pair if bit else reversed(pair)
    return f".ic v({high})={bias} v({low})=0"


def stored_bits(word):
    return [(word >> column) & 1 for column in range(BITS)]


def start_state(bench):
    if bench.start_q is None:
        return []
    lines = []
    for row in range(WORDS):
        word = bench.array_start[row]
        for column in range(BITS):
            pair = [name.format(row=row, column=column) for name in CELL_NODES]
            lines.append(biased(pair, (word >> column) & 1, CELL_BIAS))

    # Start out and outb high too. They lag the ramp and pull up both nodes of the nand pair
    # through its inputs, which left mismatch to decide the latch. The timing column's latch
    # holds a read of 0, as after every read.
    for latch, bit in zip(OUTPUT_LATCHES + [TIMING_LATCH], stored_bits(bench.start_q) + [0]):
        lines.append(biased((f"{latch}set", f"{latch}hold"), bit))
        lines.append(f".ic v({latch}out)={LATCH_BIAS} v({latch}outb)={LATCH_BIAS}")

    # register slaves cleared, the phase latch low, the clock gates' latches at their enables
    lines += [biased((f"{register}.s", f"{register}.sb"), 0) for register in REGISTERS]
    lines.append(biased(PHASE_LATCH, 0))
    first = input_levels(bench)[0]
    for gate, pins in CLOCK_GATE_LATCHES.items():
        lines.append(biased((f"{gate}.m", f"{gate}.mb"), int(all(first[pin] for pin in pins))))
    return lines


def render(bench):
    levels = input_levels(bench)
    stop = edge_time(bench, len(bench.accesses))
    lines = [f"* generated by python3 -m obeline.stimulus from obeline/sequence.py; do not edit",
             f".param period={bench.period_ns}n tstop={stop}n"]

    lines.append(f"vsupply vdd 0 pwl(0 0 {bench.ramp_ns}n {{vsup}})")
    lines.append("vclk clk_source 0 " + pwl(clock_points(bench)))
    lines.append(f"rclk clk_source clk {SOURCE_OHMS}")
    pins = ["ce", "we"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)]
    for pin in pins:
        lines.append(f"v{pin} {pin}_source 0 " + pwl(pin_points(bench, levels, pin)))
        lines.append(f"r{pin} {pin}_source {pin} {SOURCE_OHMS}")
    if bench.lv_levels:
        lv_levels = [{"lv": level} for level in bench.lv_levels]
        lines.append("vlv lv_source 0 " + pwl(pin_points(bench, lv_levels, "lv")))
    else:
        lines.append(f".param lvon={int(bench.lv)}")
        lines.append(f"vlv lv_source 0 pwl(0 0 {bench.ramp_ns}n {{vsup*lvon}})")
    lines.append(f"rlv lv_source lv {SOURCE_OHMS}")

    data = " ".join(f"d{bit}" for bit in range(BITS))
    q = " ".join(f"q{bit}" for bit in range(BITS))
    lines.append(f"xbank clk ce we lv a0 a1 a2 a3 {data} {q} vdd 0 obeline_bank")
    lines += [f"cq{bit} q{bit} 0 {bench.q_load_ff:g}f" for bit in range(BITS)]
    lines += start_state(bench)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m obeline.stimulus OUTDIR")
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for name, bench in BENCHES.items():
        (out / f"{name}.sp").write_text(render(bench))


if __name__ == "__main__":
    main(sys.argv)
