"""The March C- controller against a behavioural column that replays each bridge case."""

import re
import subprocess
from pathlib import Path

from obeline import bridge

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl/march_c.sv"
SOURCES = [ROOT / "study/bridge_march_tb.sv", ROOT / "study/bridge_memory.sv", CONTROLLER]

READ, WRITE0, WRITE1, IDLE, OTHER, BRIDGED = range(6)
NO_STATE = 2


def fault_free(kind, state):
    if kind == READ:
        return state, int(state == 1)
    if kind in (WRITE0, WRITE1):
        return kind - WRITE0, 0
    return state, 0


def code(state):
    return NO_STATE if state is None or state < 0 else state


def transitions(record):
    """(role, event, state): (next state, output) seen in the run, a faulty outcome before a
    fault-free one; role 0 is the bridged cell, 1 the other rows."""
    seen = {}

    def note(row, kind, before, after, output=0):
        key = (0 if row == bridge.BRIDGED_ROW else 1, kind, code(before))
        value = (code(after), output)
        if key not in seen or seen[key] == fault_free(kind, key[2]):
            seen[key] = value

    for event in record.events:
        moved = {int(row): pair for row, pair in event.moved.items()}
        for row in range(bridge.ROWS):
            if row == event.row:
                continue
            if event.kind == "idle":
                kind = IDLE
            else:
                kind = BRIDGED if event.row == bridge.BRIDGED_ROW else OTHER
            before, after = moved.get(row, (None, None))
            if before is None:
                continue
            note(row, kind, before, after)
        if event.kind == "read":
            note(event.row, READ, event.before, event.after, event.output)
        elif event.kind == "write":
            note(event.row, WRITE0 + event.data, event.before, event.after)
    return seen


def table(record):
    """Lines of the memory's $readmemb file, role by event by state."""
    seen = transitions(record)
    lines = []
    for role in range(2):
        for kind in range(6):
            for state in range(3):
                after, output = seen.get((role, kind, state), fault_free(kind, state))
                lines.append(f"{after:02b}{output}")
    first = next(event for event in record.events if event.row == bridge.BRIDGED_ROW)
    lines.append(f"{code(first.before):02b}0")
    return "\n".join(lines) + "\n"


def verdicts(folder, records):
    """Caught (with the failing word and element) or passes, for each case."""
    if not CONTROLLER.is_file():
        return {}, f"{CONTROLLER.relative_to(ROOT)} is missing"
    where = folder / "march"
    where.mkdir(exist_ok=True)
    results = {}
    for name, record in sorted(records.items()):
        table_file = where / f"{name}.table"
        table_file.write_text(table(record))
        binary = where / f"{name}.vvp"
        compiled = subprocess.run(["iverilog", "-g2012", f'-Pbridge_march_tb.TABLE_FILE="{table_file}"',
                                   "-o", str(binary)] + [str(path) for path in SOURCES],
                                  capture_output=True, text=True)
        if compiled.returncode:
            return results, f"iverilog failed: {compiled.stderr.strip()}"
        ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
        match = re.search(r"^verdict: fail (\d) address (\d+) element (\d)", ran.stdout, re.MULTILINE)
        if ran.returncode or not match:
            return results, f"{name}: no verdict from the controller bench ({ran.stdout.strip()})"
        fail, address, element = (int(value) for value in match.groups())
        results[name] = f"caught at word {address}, element {element}" if fail else "passes"
    return results, None
