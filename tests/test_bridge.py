from pathlib import Path

import numpy as np
import pytest

from obeline import bridge
from obeline.pattern import WaveformError, Waveforms

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.45
STEP_NS = 0.05


def ramp(time, at, start, stop, width=0.1):
    return start + (stop - start) * np.clip((time - at) / width + 0.5, 0.0, 1.0)


def fault_free(index, kind, row, data, states):
    """Next states, read output and falling line's drop at sae (fraction of the supply)."""
    states = dict(states)
    if kind == "write":
        states[row] = data
    return states, states.get(row), 0.5


def column_run(path, behaviour=fault_free, levels=None, swap=False, edges=None):
    """A bridge-study waveform file of a column that behaves as behaviour says.

    levels maps a row to the (q, qb) fractions of the supply that its nodes take from an operation
    on, as a bridge would hold them; swap exchanges bl and blb."""
    levels = levels or {}
    count = edges or bridge.edge_count()
    stop = count * bridge.PERIOD_NS + bridge.PERIOD_NS / 2
    time = np.arange(0.0, stop + STEP_NS / 2, STEP_NS)
    clk = np.zeros_like(time)
    for edge in range(1, count + 1):
        clk += (ramp(time, edge * bridge.PERIOD_NS, 0, SUPPLY)
                - ramp(time, edge * bridge.PERIOD_NS + bridge.PERIOD_NS / 2, 0, SUPPLY))

    bl = np.full_like(time, SUPPLY)
    blb = np.full_like(time, SUPPLY)
    sae = np.zeros_like(time)
    out = np.zeros_like(time)
    nodes = {row: (np.zeros_like(time), np.zeros_like(time)) for row in range(bridge.ROWS)}
    states = dict(bridge.START)

    def hold(row, start, state):
        q, qb = nodes[row]
        after = time >= start
        q[after] = SUPPLY * (0.5 if state < 0 else state)
        qb[after] = SUPPLY * (0.5 if state < 0 else 1 - state)

    for row, state in states.items():
        hold(row, 0.0, state)
    held = 0
    for index, (kind, row, data) in enumerate(bridge.OPERATIONS):
        start = bridge.edge_time(index)
        new, output, drop = behaviour(index, kind, row, data, states)
        if kind == "read":
            # the low line falls by drop at sae, which crosses 50% at start + 4 ns
            inside = (time >= start + 2.0) & (time < start + 8.0)
            fall = np.clip((time - (start + 2.0)) / 2.0, 0.0, 1.5) * drop * SUPPLY
            low_line = bl if states[row] == 0 else blb
            low_line[inside] = SUPPLY - fall[inside]
            sae += ramp(time, start + 4.0, 0, SUPPLY) - ramp(time, start + 8.0, 0, SUPPLY)
            out += ramp(time, start + 6.0, 0, SUPPLY * (output - held))
            held = output
        for cell, state in new.items():
            if state != states[cell]:
                hold(cell, start + 3.0, state)
        states = new
        for cell, (q_level, qb_level) in levels.items():
            if index == 0:
                q, qb = nodes[cell]
                q[time >= start] = q_level * SUPPLY
                qb[time >= start] = qb_level * SUPPLY
    if swap:
        bl, blb = blb, bl

    names = ["time", "v(clk)", "v(vdd)", "v(bl)", "v(blb)", "v(sae)", "v(q)"]
    columns = [time * 1e-9, clk, np.full_like(time, SUPPLY), bl, blb, sae, out]
    for row in range(bridge.ROWS):
        q, qb = ("q15", "qb15") if row == bridge.BRIDGED_ROW else bridge.cell_nodes(row)
        names += [f"v({q})", f"v({qb})"]
        columns += list(nodes[row])
    with path.open("w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.7e")
    return Waveforms(path)


def reads_of(record, row):
    return [event for event in record.events if event.kind == "read" and event.row == row]


def test_fault_free(tmp_path):
    record = bridge.classify(column_run(tmp_path / "clean.data"))
    assert record.classes() == []
    assert [event.output for event in record.events if event.kind == "read"] == \
        [value for value in bridge.expected_reads() if value is not None]
    assert all(event.dv_pct == pytest.approx(50.0, abs=0.5) for event in reads_of(record, 15))


@pytest.mark.parametrize("bridge_ohms, pull_up_ohms, held", [(5e3, 10e3, True), (1.5e3, 10e3, False)])
def test_divider_level(tmp_path, bridge_ohms, pull_up_ohms, held):
    # q of the bridged cell held by a bridge to vss against its pull-up, qb at vss
    divider = bridge_ohms / (bridge_ohms + pull_up_ohms)

    def stuck(index, kind, row, data, states):
        states = dict(states)
        if kind == "write" and row != 15:
            states[row] = data
        return states, states.get(row), 0.5

    record = bridge.classify(column_run(tmp_path / "divider.data", stuck, {15: (divider, 0.0)}))
    assert record.level_pct[15][5][0] == pytest.approx(100 * divider, abs=0.1)
    assert record.level_pct[15][5][1] == pytest.approx(0.0, abs=0.1)
    assert all(event.after == (1 if held else -1) for event in record.events if event.row == 15)
    assert ("NSF" in record.classes()) != held


def test_swapped_bitlines(tmp_path):
    straight = bridge.classify(column_run(tmp_path / "straight.data"))
    swapped = bridge.classify(column_run(tmp_path / "swapped.data", swap=True))
    assert "WRF" not in straight.classes() and "WRF" in swapped.classes()
    for first, second in zip(reads_of(straight, 15), reads_of(swapped, 15)):
        assert first.dv_pct == pytest.approx(-second.dv_pct, abs=0.5)
        assert first.dv_pct > 40


@pytest.mark.parametrize("drop, weak", [(0.07, True), (0.14, False)])
def test_weak_read(tmp_path, drop, weak):
    def low_swing(index, kind, row, data, states):
        states, output, _ = fault_free(index, kind, row, data, states)
        return states, output, drop if index == 6 else 0.5

    record = bridge.classify(column_run(tmp_path / "weak.data", low_swing))
    assert record.events[6].dv_pct == pytest.approx(100 * drop, abs=0.5)
    assert ("WRF" in record.classes()) == weak
    assert "IRF" not in record.classes()


def test_incorrect_and_destructive_reads(tmp_path):
    def faulty(index, kind, row, data, states):
        states, output, drop = fault_free(index, kind, row, data, states)
        if index == 10:
            output = 1 - output
        if index == 15:
            states[15] = 1 - states[15]
        if index == 24:
            output = 1 - output
        return states, output, drop

    record = bridge.classify(column_run(tmp_path / "reads.data", faulty))
    assert record.faults["IRF"] == ["read 0 returns 1 (row 15, operation 10)"]
    assert record.faults["RDF"] == ["read 1 leaves 0, returns 1 (row 15, operation 15)"]
    assert record.faults["IRF alter"] == ["read 1 returns 0 (row 14, operation 24)"]
    assert "CFds" not in record.classes()


def test_stuck_at_against_transition(tmp_path):
    def stuck(index, kind, row, data, states):
        states, output, drop = fault_free(index, kind, row, data, states)
        states[15] = 0
        return states, states[row] if row is not None else None, drop

    def slow_up(index, kind, row, data, states):
        states, output, drop = fault_free(index, kind, row, data, states)
        if index == 14:
            states[15] = 0
        return states, states[row] if row is not None else None, drop

    assert "SAF0" in bridge.classify(column_run(tmp_path / "saf.data", stuck)).classes()
    classes = bridge.classify(column_run(tmp_path / "tf.data", slow_up)).classes()
    assert "TF up" in classes and "SAF0" not in classes and "TF down" not in classes


def test_disturb_of_another_row(tmp_path):
    def disturb(index, kind, row, data, states):
        states, output, drop = fault_free(index, kind, row, data, states)
        if index == 9:
            states[3] = 1 - states[3]
        return states, output, drop

    record = bridge.classify(column_run(tmp_path / "cfds.data", disturb))
    assert record.faults["CFds"] == ["row 3 0 to 1 on write of row 15 (operation 9)"]
    assert record.classes() == ["CFds"]


def test_garbled_log_fails():
    with pytest.raises(WaveformError):
        bridge.classify(Waveforms(CASES / "bridge_garbled.data"))
    with pytest.raises(SystemExit) as stop:
        bridge.main(["bridge", str(CASES / "bridge_garbled.data")])
    assert stop.value.code != 0


def test_missing_edge_and_node_fail(tmp_path):
    with pytest.raises(WaveformError, match="clock edges"):
        bridge.classify(column_run(tmp_path / "short.data", edges=bridge.edge_count() - 1))
    waves = column_run(tmp_path / "full.data")
    del waves.columns["sae"]
    with pytest.raises(WaveformError, match="sae"):
        bridge.classify(waves)
    with pytest.raises(WaveformError):
        Waveforms(tmp_path / "absent.data")
