import re

from obeline import stimulus
from obeline.sequence import BENCHES


def test_every_bench_starts_with_ce_low_for_two_edges():
    for bench in BENCHES.values():
        assert [access.kind for access in bench.accesses[:2]] == ["idle", "idle"]


def test_lv_changes_only_inside_a_whole_idle_cycle():
    bench = BENCHES["mode_switch"]
    levels = bench.lv_levels
    assert len(levels) == len(bench.accesses)
    changes = [index for index in range(1, len(levels)) if levels[index] != levels[index - 1]]
    assert len(changes) == 2
    for index in changes:
        assert bench.accesses[index - 1].kind == "idle" and bench.accesses[index].kind == "idle"


def test_mode_switch_reads_both_modes_before_and_after():
    bench = BENCHES["mode_switch"]
    measured = bench.measured_reads()
    modes = {bench.lv_levels[index] for index in measured}
    assert modes == {0, 1}
    assert bench.lv_levels[measured[0]] == 0 and bench.lv_levels[measured[-1]] == 0


def test_lv_source_follows_the_levels():
    bench = BENCHES["mode_switch"]
    text = stimulus.render(bench)
    line = next(line for line in text.splitlines() if line.startswith("vlv "))
    points = re.findall(r"([\d.]+)n (\{vsup\}|0)", line)
    rises = [float(time) for time, level in points if level == "{vsup}"]
    half = bench.period_ns / 2
    first_high = bench.lv_levels.index(1)
    assert rises[0] == stimulus.edge_time(bench, first_high) - half + stimulus.EDGE_NS / 2


def test_power_up_bench_sets_no_start_state():
    text = stimulus.render(BENCHES["power_up"])
    assert ".ic" not in text
    assert "pwl(0 0 20.0n {vsup})" in text


def test_biased_benches_set_both_nodes_of_every_cell():
    text = stimulus.render(BENCHES["pattern_fast"])
    for row, column in ((0, 0), (15, 15)):
        assert re.search(rf"v\(xbank\.xarr\.xr{row}c{column}_q\)=", text)
        assert re.search(rf"v\(xbank\.xarr\.xr{row}c{column}_qb\)=", text)


def ic_values(text):
    return dict(re.findall(r"v\(([^)]+)\)=([\d.]+)", text))


def test_output_latches_start_with_out_and_outb_high():
    bench = BENCHES["pattern_fast"]
    values = ic_values(stimulus.render(bench))
    for column in range(16):
        latch = f"xbank.xstrip.xcol{column}_"
        assert values[f"{latch}out"] == values[f"{latch}outb"] == stimulus.LATCH_BIAS
        high, low = ("set", "hold") if bench.start_q >> column & 1 else ("hold", "set")
        assert values[f"{latch}{high}"] == stimulus.LATCH_BIAS
        assert values[f"{latch}{low}"] == "0"
    timing = "xbank.xstrip.xtim_"
    assert values[f"{timing}hold"] == stimulus.LATCH_BIAS and values[f"{timing}set"] == "0"
    assert values[f"{timing}out"] == values[f"{timing}outb"] == stimulus.LATCH_BIAS


def test_registers_and_latches_get_the_larger_bias():
    assert float(stimulus.LATCH_BIAS) > float(stimulus.CELL_BIAS)
    values = ic_values(stimulus.render(BENCHES["read_fast"]))
    for register in stimulus.REGISTERS:
        assert values[f"{register}.sb"] == stimulus.LATCH_BIAS and values[f"{register}.s"] == "0"
    assert values["xbank.xctl.phb"] == stimulus.LATCH_BIAS
    assert {values["xbank.xarr.xr0c0_q"], values["xbank.xarr.xr0c0_qb"]} == {"0", stimulus.CELL_BIAS}
