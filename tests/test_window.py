import pytest

from obeline.window import edge, main, printed_figures, window

LOG = """window_fast ss shift=0.3: errors=0, t_access_ns=2.4100
window_fast ss shift=0.1: errors=0, t_access_ns=2.4000
window_fast ss shift=-0.1: errors=17, t_access_ns=2.4000
window_fast ss shift=9.7: errors=0, t_access_ns=2.4000
window_fast ss shift=9.9: errors=0, t_access_ns=2.4000
window_fast ss shift=10.1: errors=32, t_access_ns=2.4000
Not a sign-off. Schematic of predecoder and 7 more; runs in build/x/spec
"""


def test_known_window():
    result = window(printed_figures(LOG, "window_fast"), 10.0)
    (setup, setup_bounded), (hold, hold_bounded) = result["ss"]["setup"], result["ss"]["hold"]
    assert setup == pytest.approx(0.1) and setup_bounded
    assert hold == pytest.approx(0.1) and hold_bounded


def test_edge_takes_the_passing_run_next_to_a_failure():
    assert edge({0.3: 0, 0.2: 0, 0.1: 4, 0.0: 8}) == (0.2, True)
    # a pass below a failure does not widen the window
    assert edge({0.3: 0, 0.2: 3, 0.1: 0}) == (0.3, True)


def test_edge_in_either_order_of_entry():
    first = {0.0: 5, 0.4: 0, 0.2: 0}
    second = {0.2: 0, 0.4: 0, 0.0: 5}
    assert edge(first) == edge(second) == (0.2, True)


def test_unbounded_window_says_so():
    assert edge({0.3: 0, 0.1: 0}) == (0.1, False)


def test_failing_longest_time_is_an_error():
    with pytest.raises(ValueError):
        edge({0.3: 2, 0.1: 0})


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        printed_figures("window_fast ss shift=0.3: errors=zero, t_access_ns=2.41\n", "window_fast")


def test_log_without_the_bench_fails():
    with pytest.raises(ValueError):
        printed_figures("read_fast tt: t_access_ns=1.6\n", "window_fast")


def test_missing_hold_runs_fail():
    setup_only = "\n".join(LOG.splitlines()[:3])
    with pytest.raises(ValueError):
        window(printed_figures(setup_only, "window_fast"), 10.0)


def test_one_side_at_a_corner():
    setup_only = "\n".join(LOG.splitlines()[:3])
    result = window(printed_figures(setup_only, "window_fast"), 10.0, sides=("setup",))
    assert result["ss"] == {"setup": (pytest.approx(0.1), True)}
    hold_only = "\n".join(LOG.splitlines()[3:6])
    result = window(printed_figures(hold_only, "window_fast"), 10.0, sides=("hold",))
    assert result["ss"] == {"hold": (pytest.approx(0.1), True)}


def test_corner_without_the_named_side_fails():
    hold_only = "\n".join(LOG.splitlines()[3:6])
    with pytest.raises(ValueError):
        window(printed_figures(hold_only, "window_fast"), 10.0, sides=("setup",))


def test_command_line(tmp_path, capsys):
    log = tmp_path / "fast.log"
    log.write_text("\n".join(LOG.splitlines()[:3]) + "\n")
    main(["window", "window_fast", str(log), "10", "setup"])
    assert capsys.readouterr().out == "window_fast ss: setup_ns = 0.1\n"
    with pytest.raises(SystemExit):
        main(["window", "window_fast", str(log), "10"])
