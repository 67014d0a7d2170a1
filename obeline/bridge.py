"""Fault classes of one bitcell column with a resistive bridge, from the bridge study's waveforms.

python3 -m obeline.bridge FILE.data [FILE.json] classifies one run of the study's column deck and
prints one line per fault found (none for a clean column), and writes the whole record to
FILE.json when it is given.
The classes follow Table III of "Analysis of Resistive-Bridging Defects in SRAM Core-Cells: a
Comparative Study from 90nm down to 40nm Technology Nodes".
"""

import json
import sys
from dataclasses import asdict, dataclass, field

from .pattern import WaveformError, Waveforms, supply

ROWS = 16
BRIDGED_ROW = 15
PERIOD_NS = 20.0
POWER_UP_EDGES = 2
SAMPLE_BEFORE_EDGE_NS = 0.2

# a cell holds a value while its two nodes stand this far apart
STATE_PCT = 25.0
WEAK_READ_PCT = 10.0

# (kind, row, data); the bridged cell is written and read from both states, with the other rows
# written and read around it and two idle cycles for retention
OPERATIONS = [
    ("write", 14, 1), ("write", 0, 0), ("read", 14, None), ("read", 0, None),
    ("write", 15, 0), ("write", 15, 1), ("read", 15, None), ("write", 15, 1), ("read", 15, None),
    ("write", 15, 0), ("read", 15, None), ("read", 15, None), ("write", 15, 0), ("read", 15, None),
    ("write", 15, 1), ("read", 15, None), ("read", 15, None),
    ("idle", None, None), ("idle", None, None), ("read", 15, None),
    ("write", 15, 0),
    ("idle", None, None), ("idle", None, None), ("read", 15, None),
    ("read", 14, None), ("read", 0, None), ("write", 14, 0), ("write", 0, 1),
    ("read", 14, None), ("read", 0, None), ("read", 15, None),
]

# power-up bias of the array, the checkerboard of the column benches
START = {row: 1 - row % 2 for row in range(ROWS)}

# the paper's classes, in the order of the study's tables; "alter" marks a cell other than the
# bridged one
CLASSES = ["SAF0", "SAF1", "TF up", "TF down", "NSF", "RDF", "IRF", "WRF",
           "TF alter", "RDF alter", "IRF alter", "WRF alter", "CFds"]


def edge_count():
    """Rising edges of the run: power-up, one per operation, and one to close the last."""
    return POWER_UP_EDGES + len(OPERATIONS) + 1


def edge_time(index):
    """Time of the rising edge of operation index (0 is the first after power-up)."""
    return (POWER_UP_EDGES + index + 1) * PERIOD_NS


def expected_reads():
    """Value that a fault-free column returns on each read, None for other operations."""
    stored = dict(START)
    values = []
    for kind, row, data in OPERATIONS:
        if kind == "write":
            stored[row] = data
        values.append(stored[row] if kind == "read" else None)
    return values


@dataclass
class Event:
    index: int
    kind: str
    row: int
    data: int
    expected: int
    before: int  # stored value of the addressed cell, -1 for no state
    after: int
    output: int = None
    dv_pct: float = None  # toward the stored value before the read
    moved: dict = field(default_factory=dict)  # row: (before, after) of cells not addressed


@dataclass
class Record:
    supply_v: float
    events: list
    faults: dict  # class: list of descriptions
    level_pct: dict  # row: (q, qb) in percent of the supply at the end of every operation

    def classes(self):
        return [name for name in CLASSES if self.faults.get(name)]


def cell_nodes(row):
    return f"xr{row}.q", f"xr{row}.qb"


def cell_node_names(waves, row):
    """The bridged cell is a variant with its nodes on ports q15 and qb15."""
    names = cell_nodes(row)
    if names[0] in waves.columns or row != BRIDGED_ROW:
        return names
    return f"q{row}", f"qb{row}"


def state(q, qb, level):
    """1 or 0 for a held value, -1 for nodes too close to hold one."""
    if abs(q - qb) < STATE_PCT / 100 * level:
        return -1
    return int(q > qb)


def levels(waves, row, time_ns):
    q, qb = cell_node_names(waves, row)
    return waves.at(q, time_ns), waves.at(qb, time_ns)


def sense_time(waves, level, start_ns, stop_ns):
    times = waves.crossings("sae", level / 2, start_ns, stop_ns, rising=True)
    if not times:
        raise WaveformError(f"sense enable never rises between {start_ns} and {stop_ns} ns")
    return times[0]


def classify(waves):
    level = supply(waves)
    edges = waves.crossings("clk", level / 2, 0.0, waves.time[-1], rising=True)
    if len(edges) != edge_count():
        raise WaveformError(f"{len(edges)} clock edges for {edge_count()}")
    for index in range(len(OPERATIONS)):
        if abs(edges[POWER_UP_EDGES + index] - edge_time(index)) > 1.0:
            raise WaveformError(f"edge of operation {index} at {edges[POWER_UP_EDGES + index]} ns")

    def sample(index):
        return edge_time(index) + PERIOD_NS - SAMPLE_BEFORE_EDGE_NS

    first = edge_time(0) - SAMPLE_BEFORE_EDGE_NS
    held = {row: state(*levels(waves, row, first), level) for row in range(ROWS)}
    expected = expected_reads()
    events, level_pct = [], {row: [] for row in range(ROWS)}
    for index, (kind, row, data) in enumerate(OPERATIONS):
        now = {}
        for cell in range(ROWS):
            q, qb = levels(waves, cell, sample(index))
            now[cell] = state(q, qb, level)
            level_pct[cell].append((round(q / level * 100, 2), round(qb / level * 100, 2)))
        event = Event(index, kind, row, data, expected[index],
                      held.get(row) if row is not None else None,
                      now.get(row) if row is not None else None)
        event.moved = {cell: (held[cell], now[cell]) for cell in range(ROWS)
                       if cell != row and held[cell] != now[cell]}
        if kind == "read":
            start = edge_time(index)
            when = sense_time(waves, level, start, start + PERIOD_NS)
            toward = event.before if event.before >= 0 else event.expected
            high, low = ("bl", "blb") if toward else ("blb", "bl")
            event.dv_pct = (waves.at(high, when) - waves.at(low, when)) / level * 100
            event.output = int(waves.at("q", sample(index)) > level / 2)
        events.append(event)
        held = now
    return Record(level, events, faults_of(events), level_pct)


def faults_of(events):
    faults = {name: [] for name in CLASSES}

    def add(name, text):
        if text not in faults[name]:
            faults[name].append(text)

    bridged = [event for event in events if event.row == BRIDGED_ROW]
    seen = {event.before for event in bridged} | {event.after for event in bridged}
    for event in events:
        own = event.row == BRIDGED_ROW
        suffix = "" if own else " alter"
        where = f"row {event.row}, operation {event.index}"
        if event.kind == "write" and event.after != event.data:
            if own and event.after == -1:
                add("NSF", f"write {event.data} leaves no state ({where})")
            elif own and event.data not in seen:
                add(f"SAF{1 - event.data}", f"write {event.data} never takes ({where})")
            elif own:
                direction = "up" if event.data else "down"
                add(f"TF {direction}", f"write {event.data} from {event.before} fails ({where})")
            else:
                add("TF alter", f"write {event.data} from {event.before} fails ({where})")
        if event.kind == "read" and event.before >= 0:
            if event.after != event.before:
                add("RDF" + suffix, f"read {event.before} leaves {event.after}, "
                                    f"returns {event.output} ({where})")
            elif event.output != event.before:
                add("IRF" + suffix, f"read {event.before} returns {event.output} ({where})")
            if event.dv_pct < WEAK_READ_PCT:
                add("WRF" + suffix, f"read {event.before} at {event.dv_pct:.1f}% ({where})")
        if event.kind == "read" and event.before < 0 and event.dv_pct < WEAK_READ_PCT:
            add("WRF" + suffix, f"read with no state at {event.dv_pct:.1f}% toward "
                                f"{event.expected} ({where})")
        for cell, (before, after) in event.moved.items():
            if before < 0:
                continue
            text = f"row {cell} {before} to {after}"
            if event.kind == "idle":
                add("NSF" if cell == BRIDGED_ROW else "CFds",
                    f"{text} with ce low (operation {event.index})")
            else:
                add("CFds", f"{text} on {event.kind} of row {event.row} "
                            f"(operation {event.index})")
    return faults


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: python3 -m obeline.bridge FILE.data [FILE.json]")
    try:
        record = classify(Waveforms(argv[1]))
    except WaveformError as error:
        sys.exit(f"bridge: {error}")
    if len(argv) == 3:
        with open(argv[2], "w") as handle:
            json.dump(asdict(record), handle, indent=1)
    for name in record.classes():
        for text in record.faults[name]:
            print(f"{name}: {text}")


if __name__ == "__main__":
    main(sys.argv)
