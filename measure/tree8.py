"""tree8 bench figures."""

from measure import wave

# vector slots of the deck
PERIOD_NS = 8.0
RESET_NS = 4.0
READ_NS = 0.05
VECTORS = 5
CHANNELS = 8

PRODUCTS = [f"p{channel}_{bit}" for channel in range(CHANNELS) for bit in range(2)]
OUTPUTS = ["t0", "t1", "t2", "t3", "t4"]

# share of the supply that a settled driver may lie off its rail
INPUT_TOLERANCE = 0.1


class Slot:
    """Times of one vector, in seconds: reset from start, products from evaluate, words read at reset_read and read."""

    def __init__(self, index):
        self.start = index * PERIOD_NS * 1e-9
        self.evaluate = (index * PERIOD_NS + RESET_NS) * 1e-9
        self.reset_read = self.evaluate - READ_NS * 1e-9
        self.read = ((index + 1) * PERIOD_NS - READ_NS) * 1e-9


def slot_times(vectors=VECTORS):
    return [Slot(index) for index in range(vectors)]


def column(waves, net):
    key = f"v({net})"
    if key not in waves:
        raise wave.WaveError(f"the waveform file has no column {key}")
    return waves[key]


def level_at(waves, net, when):
    return float(wave.at(waves["time"], column(waves, net), when))


def driven_bit(level, supply, net, when):
    share = level / supply
    if share < INPUT_TOLERANCE:
        return 0
    if share > 1 - INPUT_TOLERANCE:
        return 1
    raise wave.WaveError(f"{net} sits at {share:.0%} of the supply at {when * 1e9:.2f} ns")


def decode(waves, slots):
    """Supply and the eight products of every vector, read from the product drivers."""
    vectors = []
    for slot in slots:
        supply = level_at(waves, "vddc", slot.read)
        for net in PRODUCTS:
            if driven_bit(level_at(waves, net, slot.reset_read), supply, net, slot.reset_read):
                raise wave.WaveError(f"{net} is still high at the end of the reset at {slot.reset_read * 1e9:.2f} ns")
        bits = [driven_bit(level_at(waves, net, slot.read), supply, net, slot.read) for net in PRODUCTS]
        vectors.append((supply, [bits[2 * channel] + 2 * bits[2 * channel + 1] for channel in range(CHANNELS)]))
    return vectors


def subtree_sums(products):
    """Sums of channels 0-3 and 4-7, the operands of add4_14t."""
    return sum(products[:4]), sum(products[4:])


def full_carry(a, b, bits):
    """True when a and b generate a carry at bit 0 that propagates through every higher bit."""
    propagate = (a ^ b) >> 1
    return bool(a & b & 1) and propagate == (1 << (bits - 1)) - 1


def check_coverage(vectors):
    """Refuse a vector set that misses all ones, a full carry of add3_28t or add4_14t, or a sum bit."""
    sets = [products for _, products in vectors]
    if not any(sum(products) == 3 * CHANNELS for products in sets):
        raise wave.WaveError("no vector has every product at 3")
    if not any(full_carry(*subtree_sums(products), 4) for products in sets):
        raise wave.WaveError("no vector carries from bit 0 through every bit of add4_14t")
    for half in range(2):
        quad = [products[4 * half:4 * half + 4] for products in sets]
        if not any(full_carry(q[0] + q[1], q[2] + q[3], 3) for q in quad):
            raise wave.WaveError(f"no vector carries through every bit of add3_28t in subtree {half}")
    for bit, net in enumerate(OUTPUTS):
        if {(sum(products) >> bit) & 1 for products in sets} != {0, 1}:
            raise wave.WaveError(f"{net} does not take both values over the vectors")


def read_word(waves, when, supply):
    return wave.bits_value([level_at(waves, net, when) for net in OUTPUTS], supply)


def wrong_sums(waves, vectors, slots):
    """Words not at 0 at the end of a reset, and words not at the vector's sum at its read time."""
    wrong = 0
    for (supply, products), slot in zip(vectors, slots):
        reset = read_word(waves, slot.reset_read, supply)
        if reset != 0:
            print(f"reset before vector {products}: word {reset}, expected 0", flush=True)
            wrong += 1
        value = read_word(waves, slot.read, supply)
        if value != sum(products):
            print(f"vector {products}: sum {value}, expected {sum(products)}", flush=True)
            wrong += 1
    return wrong


def settle(waves, supply, launches, read, expected):
    """Time from the last launch edge to the last crossing of the slowest output, in seconds.

    An output that is not at its expected bit at the read time gives the whole slot. None when no
    launch edge falls in the window.
    """
    time = waves["time"]
    edges = [times[-1] for times in launches if len(times)]
    if not edges:
        return None
    launch = max(edges)
    worst = 0.0
    for bit, net in enumerate(OUTPUTS):
        level = column(waves, net)
        if (float(wave.at(time, level, read)) > supply / 2) != bool((expected >> bit) & 1):
            print(f"{net} is not at {(expected >> bit) & 1} by {read * 1e9:.2f} ns", flush=True)
            return PERIOD_NS * 1e-9
        crossing = wave.crossings(time, level, supply / 2, launch, read)
        if len(crossing):
            worst = max(worst, crossing[-1] - launch)
    return worst


def delays(waves, vectors, slots):
    """Slowest output over the vectors after the products rise, and after they fall in the reset, in seconds."""
    time = waves["time"]
    evaluation, reset = [], []
    for index, ((supply, products), slot) in enumerate(zip(vectors, slots)):
        rises = [wave.crossings(time, column(waves, net), supply / 2, slot.evaluate, slot.read, "rise") for net in PRODUCTS]
        evaluation.append(settle(waves, supply, rises, slot.read, sum(products)))
        falls = [wave.crossings(time, column(waves, net), supply / 2, slot.start, slot.reset_read, "fall")
                 for net in PRODUCTS]
        reset.append(settle(waves, supply, falls, slot.reset_read, 0) if index else None)
    evaluation = [value for value in evaluation if value is not None]
    reset = [value for value in reset if value is not None]
    if not evaluation or not reset:
        raise wave.WaveError("no product rises in an evaluation or falls in a reset")
    return max(evaluation), max(reset)


def main():
    folder = wave.run_dir()
    waves = wave.load(folder / "tree8.dat")
    slots = slot_times()
    if waves["time"][-1] < slots[-1].read:
        raise wave.WaveError("the run ends before the last vector is read")
    vectors = decode(waves, slots)
    check_coverage(vectors)
    print(f"{len(vectors)} vectors, sums {[sum(products) for _, products in vectors]}", flush=True)

    wave.figure("wrong_sums", wrong_sums(waves, vectors, slots))
    delay, reset = delays(waves, vectors, slots)
    wave.figure("delay_ns", delay * 1e9)
    wave.figure("reset_ns", reset * 1e9)
    return 0


if __name__ == "__main__":
    main()
