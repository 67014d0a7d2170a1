"""Access sequences of the macro benches, shared by the stimulus writer and the checker."""

from dataclasses import dataclass, field

WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1


def checkerboard(word):
    """Physical checkerboard: cell (row, column) holds (row + column + 1) mod 2."""
    return 0xAAAA if word % 2 == 0 else 0x5555


def inverse(value):
    return ~value & MASK


@dataclass(frozen=True)
class Access:
    kind: str  # "read", "write" or "idle"
    word: int = 0
    data: int = 0


def read(word):
    return Access("read", word)


def write(word, data):
    return Access("write", word, data)


IDLE = Access("idle")

# ce is held low for two rising clock edges after the supply ramp, as the macro requires
POWER_UP = [IDLE, IDLE]


@dataclass
class Bench:
    name: str
    period_ns: float
    lv: bool
    supply: str  # deck parameter feeding the macro
    accesses: list
    start_q: int  # None where no latch is given a start value
    array_start: dict = field(default_factory=dict)
    ramp_ns: float = 2.0
    lv_levels: list = None  # lv pin level for each access, where it changes within the run
    q_load_ff: float = 10.0
    shifted: bool = False  # pins change the deck parameter shift (ns) ahead of the next edge

    def contents(self):
        """Word contents before each access, starting from array_start."""
        words = dict(self.array_start)
        history = []
        for access in self.accesses:
            history.append(dict(words))
            if access.kind == "write":
                words[access.word] = access.data
        return history

    def expected_q(self):
        """q held at the end of each access, None while it is undefined."""
        held = self.start_q
        result = []
        for access, words in zip(self.accesses, self.contents()):
            if access.kind == "read":
                held = words[access.word]
            result.append(held)
        return result

    def measured_reads(self):
        """Reads that follow a read of the complement; the first read is never one."""
        indices = []
        previous = None
        for index, (access, words) in enumerate(zip(self.accesses, self.contents())):
            if access.kind != "read":
                continue
            data = words[access.word]
            if previous is not None and previous == inverse(data):
                indices.append(index)
            previous = data
        return indices

    def far_reads(self):
        return [i for i in self.measured_reads() if self.accesses[i].word == WORDS - 1]


def inverse_checkerboard_array():
    return {word: inverse(checkerboard(word)) for word in range(WORDS)}


def pattern_accesses():
    cb = checkerboard
    accesses = [read(5)]

    # checkerboard, each write followed by a read of the complement
    accesses += [write(0, cb(0)), read(10), write(5, cb(5)), read(0),
                 write(10, cb(10)), read(5), write(15, cb(15)), read(10), read(15)]

    # its inverse
    accesses += [write(0, inverse(cb(0))), read(10), write(5, inverse(cb(5))), read(0),
                 write(10, inverse(cb(10))), read(5), write(15, inverse(cb(15))), read(10), read(15)]

    # unchanged read, writes of the complement of the held q, partly changed reads
    accesses += [read(15), write(5, cb(5)), read(5), write(10, cb(10)), read(10),
                 write(0, 0xAA55), read(0), read(15), IDLE]
    return accesses


def read_accesses():
    return [write(15, checkerboard(15)), write(14, checkerboard(14)),
            read(15), read(14), read(15), IDLE]


def stretch_accesses():
    return [read(14), read(15), IDLE]


def power_up_accesses():
    """Words written and read back after a power-up with no start state, then idle cycles."""
    words = {0: 0xAAAA, 5: 0x5555, 10: 0xAAAA, 15: 0x5555}
    accesses = [write(word, data) for word, data in words.items()]
    accesses += [read(word) for word in words] + [read(0)]
    return accesses + [IDLE] * 4


def mode_switch_accesses():
    """Reads in fast mode, lv raised with ce low for a whole cycle, reads, and back again.

    Each entry is an access and the lv level from the middle of the cycle before it."""
    cb = checkerboard
    fast = [(write(15, cb(15)), 0), (write(14, cb(14)), 0), (read(15), 0), (read(14), 0)]
    to_lv = [(IDLE, 0), (IDLE, 1), (read(15), 1), (read(14), 1), (read(15), 1)]
    to_fast = [(IDLE, 1), (IDLE, 0), (read(14), 0), (read(15), 0), (IDLE, 0)]
    return fast + to_lv + to_fast


def window_accesses():
    """Every pin that matters changes at every edge: ce, we, all address bits and all data bits
    of each write, and every write must land for the reads after it to pass."""
    return [write(0, 0xAAAA), write(15, 0x5555), read(0), read(15),
            write(15, 0xAAAA), write(0, 0x5555), read(15), read(0), IDLE]


def _window_bench(name, period_ns, lv, supply):
    bench = _bench(name, period_ns, lv, supply, window_accesses())
    bench.shifted = True
    return bench


def _mode_switch_bench():
    steps = [(IDLE, 0)] * len(POWER_UP) + mode_switch_accesses()
    accesses = [access for access, _ in steps]
    bench = Bench("mode_switch", 20.0, False, "vmode", accesses, 0, inverse_checkerboard_array())
    bench.lv_levels = [level for _, level in steps]
    first_read = next(a for a in accesses if a.kind == "read")
    bench.start_q = inverse(bench.contents()[accesses.index(first_read)][first_read.word])
    return bench


def _power_up_bench():
    # The supply ramps over two clock periods with the clock running, then ce stays low for
    # two more edges. No storage node is biased, so q and the array are undefined until set.
    accesses = [IDLE, IDLE] + POWER_UP + power_up_accesses()
    return Bench("power_up", 10.0, False, "vdd", accesses, None, {}, ramp_ns=20.0)


def _bench(name, period_ns, lv, supply, accesses):
    accesses = POWER_UP + accesses
    array = inverse_checkerboard_array()
    bench = Bench(name, period_ns, lv, supply, accesses, 0, array)
    first_read = next(a for a in accesses if a.kind == "read")
    first_data = bench.contents()[accesses.index(first_read)][first_read.word]
    bench.start_q = inverse(first_data)
    return bench


def _heavy_load_bench():
    # read_fast with ten times the specified load on every q, which must not stretch an access
    bench = _bench("heavy_load", 10.0, False, "vdd", read_accesses())
    bench.q_load_ff = 100.0
    return bench


BENCHES = {
    "pattern_fast": _bench("pattern_fast", 10.0, False, "vdd", pattern_accesses()),
    "pattern_lv": _bench("pattern_lv", 20.0, True, "vlv", pattern_accesses()),
    "read_fast": _bench("read_fast", 10.0, False, "vdd", read_accesses()),
    "read_lv": _bench("read_lv", 20.0, True, "vlv", read_accesses()),
    "heavy_load": _heavy_load_bench(),
    "stretch": _bench("stretch", 10.0, False, "vdd", stretch_accesses()),
    "power_up": _power_up_bench(),
    "mode_switch": _mode_switch_bench(),
    "window_fast": _window_bench("window_fast", 10.0, False, "vdd"),
    "window_lv": _window_bench("window_lv", 20.0, True, "vlv"),
}
