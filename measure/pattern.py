"""Macro bench pattern and stimulus."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

CHANNELS = 8
ROWS = 16
PERIOD_NS = 10.0
FIRST_EDGE_NS = 2.0
PIN_SWITCH_NS = 0.4
RAMP_NS = 0.05
STANDBY_NS = 30.0

# No channel figure reads standby, so the channel bench stops 1 ns after the
# end of its last cycle, where the last read is captured.
CHANNEL_STANDBY_NS = 0.0
BENCHES = Path(__file__).resolve().parent.parent / "benches"
STIMULUS = BENCHES / "macro_stimulus.inc"
CHANNEL_STIMULUS = BENCHES / "channel_stimulus.inc"

# Rows 0 to 7: each odd row holds the complement of the row before it, so that
# every write meets a neighbour of the opposite state.
EVEN_ROWS = [0xFF, 0xA5, 0x3C, 0x0F]

# Rows 8 to 15: 2-bit weights of pairs 4 to 7, channel 0 first. The even row
# holds bit 0 and the odd row the complement of bit 1, as a user writes them.
PAIR_WEIGHTS = [
    [3, 3, 3, 3, 3, 3, 3, 3],
    [0, 1, 2, 3, 3, 2, 1, 0],
    [2, 3, 1, 0, 2, 1, 3, 0],
    [3, 3, 3, 3, 3, 3, 2, 2],
]


def pair_rows(weights):
    """Stored bytes of the even and the odd row of a pair that holds these 2-bit weights."""
    low = sum((w & 1) << channel for channel, w in enumerate(weights))
    high = sum((w >> 1) << channel for channel, w in enumerate(weights))
    return [low, high ^ ((1 << len(weights)) - 1)]


WEIGHTS = [value for even in EVEN_ROWS for value in (even, even ^ 0xFF)] + \
    [value for weights in PAIR_WEIGHTS for value in pair_rows(weights)]


@dataclass(frozen=True)
class Cycle:
    """One clocked cycle. A 2-bit compute (wb2) addresses the pair row // 2, whatever addr0 is."""
    mode: str
    row: int = 0
    data: int = 0
    inputs: tuple = (0,) * CHANNELS
    wb2: bool = False

    @property
    def two_bit(self):
        return self.mode == "compute" and self.wb2

    def weight_bits(self, weights=None, channel=0):
        """(w0, w1) of one channel as this cycle computes with it: w1 is 0 in 1-bit mode, and the
        odd row of a pair holds the complement of w1."""
        weights = weights or WEIGHTS
        if self.two_bit:
            even, odd = weights[self.row & ~1], weights[self.row | 1]
            return (even >> channel) & 1, 1 - ((odd >> channel) & 1)
        return (weights[self.row] >> channel) & 1, 0

    def expected_macv(self, weights=None):
        total = 0
        for channel, x in enumerate(self.inputs):
            w0, w1 = self.weight_bits(weights, channel)
            total += x * (w0 + 2 * w1)
        return total


def compute(row, inputs):
    return Cycle("compute", row, 0, tuple(inputs))


def compute2(row, inputs):
    """A 2-bit compute of the pair that holds row."""
    return Cycle("compute", row, 0, tuple(inputs), True)


COMPUTES_BEFORE_READ = [
    compute(0, [3] * 8),
    compute(1, [3] * 8),
    compute(0, [0] * 8),
    compute(0, [0, 0, 0, 0, 0, 3, 0, 0]),
    compute(2, [3, 0, 3, 0, 3, 0, 3, 0]),
    compute(3, [0, 3, 0, 3, 0, 3, 0, 3]),
    compute(4, [1, 2, 1, 2, 1, 2, 1, 2]),
    compute(5, [3, 1, 2, 1, 2, 1, 2, 1]),
]
COMPUTES_AFTER_READ = [
    compute(14, [0, 3, 0, 3, 0, 3, 0, 3]),
    compute(6, [3, 3, 3, 3, 0, 0, 0, 0]),
    compute(7, [0, 0, 0, 0, 3, 3, 3, 3]),
    compute(8, [3, 1, 2, 3, 0, 1, 2, 3]),
    compute(10, [3, 1, 0, 3, 3, 3, 3, 3]),
    compute(12, [1] * 8),
    compute(10, [2, 3, 2, 3, 2, 3, 2, 3]),
    compute(12, [0, 3, 1, 2, 3, 2, 1, 0]),
]

# 2-bit computes, from a 1-bit compute and back to one: all threes (72), the
# long carry through the final adder (T0 = 18, T1 = 23), a single channel, and
# addr0 high, which the pair ignores.
COMPUTES_2B = [
    compute2(8, [3] * 8),
    compute2(14, [3, 3, 3, 3, 3, 3, 3, 2]),
    compute2(13, [0, 0, 0, 0, 0, 0, 3, 0]),
    compute2(10, [1, 2, 3, 0, 3, 1, 2, 3]),
    compute(8, [3, 2, 1, 3, 2, 1, 3, 2]),
    compute2(11, [2, 1, 0, 3, 1, 2, 3, 1]),
    compute2(12, [3, 3, 3, 3, 3, 3, 3, 3]),
]

# 1-bit computes on the all-ones row whose subtree sums (9 and 7, 5 and 11) carry
# through all four cells of add4_14t, the slowest on transistors.
COMPUTES_CARRY = [
    compute(0, [3, 2, 2, 2, 1, 3, 3, 0]),
    compute(0, [0, 2, 2, 1, 3, 3, 2, 3]),
]


def observed_bits(cycles):
    """(row, channel) of every stored bit that a read or a compute with a nonzero input shows."""
    seen = set()
    for cycle in cycles:
        if cycle.mode == "read":
            seen |= {(cycle.row, channel) for channel in range(CHANNELS)}
        elif cycle.two_bit:
            seen |= {(row, channel) for row in (cycle.row & ~1, cycle.row | 1)
                     for channel, x in enumerate(cycle.inputs) if x}
        elif cycle.mode == "compute":
            seen |= {(cycle.row, channel) for channel, x in enumerate(cycle.inputs) if x}
    return seen


def unobserved_bits(cycles):
    """Written bits that no read and no compute shows, as (row, channel) pairs."""
    written = {(cycle.row, channel) for cycle in cycles if cycle.mode == "write" for channel in range(CHANNELS)}
    return sorted(written - observed_bits(cycles))


def sequence():
    """Every clocked cycle of the macro bench, in order."""
    cycles = [Cycle("idle")]
    cycles += [Cycle("write", row, WEIGHTS[row]) for row in range(ROWS)]
    cycles += COMPUTES_BEFORE_READ
    cycles.append(Cycle("read", 3))
    cycles += COMPUTES_AFTER_READ
    cycles += COMPUTES_2B
    cycles += COMPUTES_CARRY
    # a read with wb2 still high, which a read ignores
    cycles.append(Cycle("read", 13, wb2=True))

    # read back every row that the computes leave partly unseen
    cycles += [Cycle("read", row) for row in sorted({row for row, _ in unobserved_bits(cycles)})]
    cycles.append(Cycle("idle"))
    return cycles


# One channel read through its own periphery; row 5 holds the 1 that the bench
# writes. The pairs hold the 2-bit weights 0, 0, 0, 3, 2, 3, 0 and 1.
CHANNEL_WEIGHTS = [0, 1, 0, 1, 0, 1, 1, 0, 0, 0, 1, 0, 0, 1, 1, 1]


def channel_sequence():
    """Cycles of the channel bench, with the mode changes that race."""
    quiet = (0,)
    return [
        Cycle("idle", inputs=quiet),
        Cycle("write", 5, 1, quiet),
        compute(5, [3]),
        compute(4, [3]),
        compute(3, [3]),
        Cycle("read", 4, inputs=quiet),
        compute(10, [3]),
        Cycle("read", 3, inputs=quiet),
        compute(3, [2]),
        compute(10, [1]),
        # both bitlines fall, then LBLB holds high, then LBL holds high
        compute2(10, [3]),
        compute2(15, [2]),
        compute2(8, [3]),
        # a 1-bit compute and a read right after LBLB fell
        compute(14, [3]),
        compute2(8, [1]),
        Cycle("read", 9, inputs=quiet),
        Cycle("idle", inputs=quiet),
    ]


def edge_ns(index):
    return FIRST_EDGE_NS + PERIOD_NS * index


def stop_ns(cycles=None, standby_ns=STANDBY_NS):
    return edge_ns(len(cycles or sequence())) + standby_ns + 1.0


def pin_levels(cycle):
    """Logic level of every input pin during one cycle."""
    levels = {"we": cycle.mode == "write", "re": cycle.mode == "read", "ce": cycle.mode == "compute",
              "wb2": cycle.wb2 and cycle.mode != "idle"}
    for bit in range(4):
        levels[f"addr{bit}"] = bool((cycle.row >> bit) & 1) and cycle.mode != "idle"
    for channel in range(len(cycle.inputs)):
        levels[f"d{channel}"] = cycle.mode == "write" and bool((cycle.data >> channel) & 1)
        x = cycle.inputs[channel] if cycle.mode == "compute" else 0
        levels[f"x{2 * channel}"] = bool(x & 1)
        levels[f"x{2 * channel + 1}"] = bool(x & 2)
    return levels


def pwl(points):
    fields = " ".join(f"{time:.3f}n {'{vdd}' if high else '0'}" for time, high in points)
    return f"pwl({fields})"


def pin_source(name, switches):
    """PWL points of a pin that starts low and takes each (time, level) from the list."""
    points = [(0.0, False)]
    level = False
    for time, high in switches:
        if high != level:
            points += [(time, level), (time + RAMP_NS, high)]
            level = high
    return f"V{name} {name}_in 0 {pwl(points)}\nX{name} {name} {name}_in vbench 0 sg13g2_buf_2\n"


def stimulus(cycles, weights, channels, cell, latches, title, standby_ns=STANDBY_NS):
    """A generated bench include: pin sources, bitcell start states and the stop time."""
    lines = [
        f"* {title}",
        "* Generated by measure/pattern.py (python3 -m measure.pattern); do not edit by hand.",
        "",
    ]

    # drive the clock
    clock = []
    for index in range(len(cycles)):
        clock += [(edge_ns(index) - RAMP_NS / 2, True), (edge_ns(index) + PERIOD_NS / 2 - RAMP_NS / 2, False)]
    lines.append(pin_source("clk", clock))

    # drive the pins at the end of the input window
    for name in pin_levels(cycles[0]):
        switches = [(edge_ns(index) + PIN_SWITCH_NS, pin_levels(cycle)[name]) for index, cycle in enumerate(cycles)]
        lines.append(pin_source(name, switches))

    # start every bitcell, a row that is written at the complement of its data
    written = {cycle.row: cycle.data for cycle in cycles if cycle.mode == "write"}
    lines.append("* A weight of 1 is stored as q = 0.")
    for row in range(ROWS):
        for channel in range(channels):
            start = written[row] ^ ((1 << channels) - 1) if row in written else weights[row]
            weight = (start >> channel) & 1
            node = cell.format(channel=channel, pair=row // 2, side=row % 2)
            q, qb = ("0", "{vdd}") if weight else ("{vdd}", "0")
            lines.append(f".ic v({node}.q)={q} v({node}.qb)={qb}")

    # start the mode latches idle
    lines.append(" ".join([".ic"] + [f"v({latch})=0" for latch in latches]))
    lines.append(f".param tstop = {stop_ns(cycles, standby_ns):g}n")
    return "\n".join(lines) + "\n"


def macro_stimulus():
    return stimulus(sequence(), WEIGHTS, CHANNELS, "xdut.xch{channel}.xd{pair}.x{side}",
                    ["xdut.wm", "xdut.rm", "xdut.cm", "xdut.bm"], "macro bench stimulus")


def channel_stimulus():
    return stimulus(channel_sequence(), CHANNEL_WEIGHTS, 1, "xch.xd{pair}.x{side}",
                    ["wm", "rm", "cm", "bm"], "channel bench stimulus", CHANNEL_STANDBY_NS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write or check the generated bench stimuli.")
    parser.add_argument("--check", action="store_true", help="fail if a committed stimulus differs")
    arguments = parser.parse_args(argv)
    status = 0
    for path, text in ((STIMULUS, macro_stimulus()), (CHANNEL_STIMULUS, channel_stimulus())):
        if arguments.check:
            if not path.exists() or path.read_text() != text:
                print(f"error: {path} is not the generator's output; run python3 -m measure.pattern", file=sys.stderr)
                status = 1
            else:
                print(f"{path.name} is current")
        else:
            path.write_text(text)
            print(f"wrote {path}")
    return status


if __name__ == "__main__":
    sys.exit(main())
