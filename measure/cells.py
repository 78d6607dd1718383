"""Adder truth tables."""

from measure import wave

# vector slots of the deck
START_NS = 0.5
PERIOD_NS = 2.0
SETTLE_NS = 0.1
SLOTS = 16

# instance, operands (nets least significant first), outputs, distinct vectors
INSTANCES = [
    ("fa14", [["fa_a"], ["fa_b"], ["fa_ci"]], ["fa14_s", "fa14_co"], 8),
    ("fa28", [["fa_a"], ["fa_b"], ["fa_ci"]], ["fa28_s", "fa28_co"], 8),
    ("add2_14t", [["add2_a0", "add2_a1"], ["add2_b0", "add2_b1"]], ["add2_s0", "add2_s1", "add2_s2"], 16),
    ("add3_28t b 0-1", [["add3_a0", "add3_a1", "add3_a2"], ["add3_b0", "low", "low"]], [f"add3_0_s{bit}" for bit in range(4)], 16),
    ("add3_28t b 2-3", [["add3_a0", "add3_a1", "add3_a2"], ["add3_b0", "high", "low"]], [f"add3_1_s{bit}" for bit in range(4)], 16),
    ("add3_28t b 4-5", [["add3_a0", "add3_a1", "add3_a2"], ["add3_b0", "low", "high"]], [f"add3_2_s{bit}" for bit in range(4)], 16),
    ("add3_28t b 6-7", [["add3_a0", "add3_a1", "add3_a2"], ["add3_b0", "high", "high"]], [f"add3_3_s{bit}" for bit in range(4)], 16),
    ("add4_14t", [[f"add4_a{bit}" for bit in range(4)], [f"add4_b{bit}" for bit in range(4)]], [f"add4_s{bit}" for bit in range(5)], 10),
    ("add5_28t", [[f"add5_a{bit}" for bit in range(4)], [f"add5_b{bit}" for bit in range(5)]], [f"add5_s{bit}" for bit in range(6)], 16),
    ("macv_buf", [["buf_t"]], ["buf_macv"], 2),
]

# buffer timed from its input to its output, both at half the supply
BUFFER_INPUT = "buf_t"
BUFFER_OUTPUT = "buf_macv"

# share of the supply that a settled input may lie off its rail
INPUT_TOLERANCE = 0.1


def sample_times(slots=SLOTS):
    """Settled time of each vector slot, in seconds."""
    return [(START_NS + (slot + 1) * PERIOD_NS - SETTLE_NS) * 1e-9 for slot in range(slots)]


def column(waves, net):
    key = f"v({net})"
    if key not in waves:
        raise wave.WaveError(f"the waveform file has no column {key}")
    return waves[key]


def read_bit(level, supply, net, when):
    share = level / supply
    if share < INPUT_TOLERANCE:
        return 0
    if share > 1 - INPUT_TOLERANCE:
        return 1
    raise wave.WaveError(f"input {net} sits at {share:.0%} of the supply at {when * 1e9:.2f} ns")


def check(waves, instances=INSTANCES, times=None):
    """Wrong output bits and the worst distance of an output from its rail, in % of the supply."""
    times = sample_times() if times is None else times
    time = waves["time"]
    supply = wave.at(time, column(waves, "vddc"), times)
    if min(supply) <= 0:
        raise wave.WaveError("the supply column is not positive")
    wrong = 0
    worst = None
    for name, operands, outputs, distinct in instances:
        seen = set()
        cell_wrong = 0
        cell_worst = 0.0
        levels = {net: wave.at(time, column(waves, net), times) for group in operands for net in group}
        outs = {net: wave.at(time, column(waves, net), times) for net in outputs}
        for slot, when in enumerate(times):
            values = []
            for group in operands:
                bits = [read_bit(levels[net][slot], supply[slot], net, when) for net in group]
                values.append(sum(bit << index for index, bit in enumerate(bits)))
            seen.add(tuple(values))
            total = sum(values)
            if total >> len(outputs):
                raise wave.WaveError(f"{name}: {total} does not fit in {len(outputs)} outputs")
            for index, net in enumerate(outputs):
                expected = (total >> index) & 1
                share = outs[net][slot] / supply[slot]
                cell_wrong += (share > 0.5) != bool(expected)
                cell_worst = max(cell_worst, 100 * (1 - share if expected else share))
        if len(seen) != distinct:
            raise wave.WaveError(f"{name}: {len(seen)} distinct input vectors where {distinct} were expected")
        print(f"{name}: {len(seen)} vectors, {cell_wrong} wrong bits, worst level {cell_worst:.1f}% off its rail", flush=True)
        wrong += cell_wrong
        worst = cell_worst if worst is None else max(worst, cell_worst)
    return wrong, worst


def buffer_delay(waves, source=BUFFER_INPUT, load=BUFFER_OUTPUT):
    """Slowest delay of the buffer over every input edge, in ns.

    Each input edge must be followed by an output edge of the same direction before the
    next input edge, or the delay counts as that whole span.
    """
    time = waves["time"]
    half = float(min(column(waves, "vddc"))) / 2
    source_wave, load_wave = column(waves, source), column(waves, load)
    edges = sorted([(when, "rise") for when in wave.crossings(time, source_wave, half, edge="rise")]
                   + [(when, "fall") for when in wave.crossings(time, source_wave, half, edge="fall")])
    if not edges:
        raise wave.WaveError(f"{source} never crosses half the supply")
    worst = 0.0
    for index, (when, direction) in enumerate(edges):
        until = edges[index + 1][0] if index + 1 < len(edges) else time[-1]
        follows = wave.crossings(time, load_wave, half, when, until, direction)
        delay = follows[0] - when if len(follows) else until - when
        if not len(follows):
            print(f"{load} does not {direction} after {source} at {when * 1e9:.2f} ns", flush=True)
        worst = max(worst, delay)
    print(f"{load}: {len(edges)} edges, slowest {worst * 1e9:.3f} ns", flush=True)
    return worst * 1e9


def main():
    waves = wave.load(wave.run_dir() / "cells.dat")
    wrong, worst = check(waves)
    wave.figure("wrong_entries", wrong)
    wave.figure("worst_level_pct", worst)
    wave.figure("buffer_delay_ns", buffer_delay(waves))


if __name__ == "__main__":
    main()
