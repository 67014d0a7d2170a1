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
