import re
from pathlib import Path

import pytest

from obeline import bist
from obeline.bist import BistError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_bench_figures_of_a_passing_run():
    assert bist.bench_figures(case("bist_bench_pass.log")) == {"failures": 0, "x_outputs": 0}


def test_bench_figures_of_the_planted_fault():
    assert bist.bench_figures(case("bist_bench_fault.log")) == {"failures": 18, "x_outputs": 0}


@pytest.mark.parametrize("failures, unknown", [(7, 2), (2, 7)])
def test_bench_figures_keep_their_names(failures, unknown):
    text = case("bist_bench_pass.log")
    text = text.replace("failures = 0", f"failures = {failures}").replace("x_outputs = 0", f"x_outputs = {unknown}")
    assert bist.bench_figures(text) == {"failures": failures, "x_outputs": unknown}


def test_truncated_bench_output_fails():
    with pytest.raises(BistError, match="failures"):
        bist.bench_figures(case("bist_bench_truncated.log"))


@pytest.mark.parametrize("line", ["x_outputs = many", "x_outputs = 1.5", "x_outputs = -1", "x_outputs ="])
def test_garbled_count_fails(line):
    text = case("bist_bench_pass.log").replace("x_outputs = 0", line)
    with pytest.raises(BistError, match="x_outputs"):
        bist.bench_figures(text)


def test_count_printed_twice_fails():
    text = case("bist_bench_pass.log") + "failures = 0\n"
    with pytest.raises(BistError, match="2 times"):
        bist.bench_figures(text)


def test_bench_that_cannot_compile_fails(tmp_path):
    with pytest.raises(BistError, match="iverilog"):
        bist.run_bench(tmp_path, tmp_path)


def test_route_violations_from_the_last_iteration():
    assert bist.route_violations(case("bist_route.log")) == 0
    unfinished = case("bist_route.log").rsplit("[INFO DRT-0195] Start 2nd", 1)[0]
    assert bist.route_violations(unfinished) == 3


def test_route_log_without_a_count_fails():
    with pytest.raises(BistError):
        bist.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_violations():
    assert bist.antenna_violations(case("bist_timing.log")) == 0
    text = case("bist_timing.log").replace("Found 0 net violations", "Found 3 net violations")
    assert bist.antenna_violations(text.replace("Found 0 pin violations", "Found 5 pin violations")) == 3


def test_missing_antenna_check_fails():
    text = case("bist_timing.log").replace("[INFO ANT-0002] Found 0 net violations.\n", "")
    with pytest.raises(BistError, match="antenna"):
        bist.antenna_violations(text)


def test_slacks_take_the_worst_path_group():
    found = bist.slacks(case("bist_timing.log"))
    assert found[("slow", "setup")] == pytest.approx(2.443)
    assert found[("fast", "hold")] == pytest.approx(0.154)
    assert bist.worst_slack(found, "setup") == pytest.approx(2.443)
    assert bist.worst_slack(found, "hold") == pytest.approx(0.154)


def test_worst_corner_in_both_orders():
    text = case("bist_timing.log")
    fast_setup = bist.slacks(text.replace("4.883", "1.234"))
    assert bist.worst_slack(fast_setup, "setup") == pytest.approx(1.234)
    slow_hold = bist.slacks(text.replace("0.270", "0.050"))
    assert bist.worst_slack(slow_hold, "hold") == pytest.approx(0.050)


def test_negative_slack_keeps_its_sign():
    found = bist.slacks(case("bist_timing.log").replace("2.443", "-0.321"))
    assert bist.worst_slack(found, "setup") == pytest.approx(-0.321)


def test_missing_corner_fails():
    text = case("bist_timing.log").replace("slack fast hold", "slack fast other")
    with pytest.raises(BistError, match="no hold slack at the fast corner"):
        bist.slacks(text)


@pytest.mark.parametrize("row", ["clk                                     n/a",
                                 "clk                                     2.443 ns",
                                 "No paths found."])
def test_garbled_slack_row_fails(row):
    text = case("bist_timing.log").replace("clk                                     2.443", row)
    with pytest.raises(BistError, match="unread row"):
        bist.slacks(text)


def test_slack_without_a_table_fails():
    text = case("bist_timing.log").replace(
        "slack fast setup\nGroup                                   Slack\n", "slack fast setup\nNo paths found.\n")
    with pytest.raises(BistError, match="no table"):
        bist.slacks(text)


def test_constraint_warning_fails():
    text = case("bist_timing.log").replace(
        "check_setup\n", "check_setup\nWarning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(BistError, match="unconstrained"):
        bist.slacks(text)


def test_area_and_cells():
    assert bist.area(case("bist_timing.log")) == (3676.0, 54.0, 340)


def test_missing_area_fails():
    with pytest.raises(BistError, match="area"):
        bist.area(case("bist_timing.log").replace("Design area", "Area"))


def test_flow_without_its_logs_fails(tmp_path):
    with pytest.raises(BistError, match="missing"):
        bist.flow_figures(tmp_path)


def test_low_voltage_slacks():
    found = bist.slacks(case("bist_timing_lv.log"), bist.LV_CORNERS)
    assert bist.worst_slack(found, "setup", bist.LV_CORNERS) == pytest.approx(3.587)
    assert bist.worst_slack(found, "hold", bist.LV_CORNERS) == pytest.approx(0.160)


def test_fast_mode_corners_are_not_taken_from_the_low_voltage_log():
    with pytest.raises(BistError, match="no setup slack at the slow corner"):
        bist.slacks(case("bist_timing_lv.log"))


def test_drc_markers_are_counted():
    assert bist.drc_violations(case("bist_drc.lyrdb")) == 2
    clean = re.sub(r"<items>.*</items>", "<items>\n </items>", case("bist_drc.lyrdb"), flags=re.DOTALL)
    assert bist.drc_violations(clean) == 0


def test_drc_report_without_markers_list_fails():
    text = re.sub(r"<items>.*</items>", "", case("bist_drc.lyrdb"), flags=re.DOTALL)
    with pytest.raises(BistError, match="no list of markers"):
        bist.drc_violations(text)


def test_truncated_drc_report_fails():
    with pytest.raises(BistError, match="not readable"):
        bist.drc_violations(case("bist_drc.lyrdb")[:600])
