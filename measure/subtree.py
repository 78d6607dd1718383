"""Subtree bench figures."""

import os

import numpy as np

from measure import wave

# vector slots of the deck
PERIOD_NS = 5.0
EVALUATE_NS = 1.5
SETTLE_NS = 0.1
VECTORS = 8
CHANNELS = 4

# start-up from uic, left out of the twin run's power window
START_NS = 1.5

# level-1 nets inside subtree4 that feed the 28T adder
LEVEL1 = ["xsub.u0", "xsub.u1", "xsub.u2", "xsub.v0", "xsub.v1", "xsub.v2"]
SUM = ["s0", "s1", "s2", "s3"]
TWIN_SUM = ["t0", "t1", "t2", "t3"]

# launch edges: each subtree's own products, or the drivers that both subtrees share
PRODUCTS = [(f"p{channel}_{bit}", "rise") for channel in range(CHANNELS) for bit in range(2)]
DRIVERS = [(f"{net}{channel}", "fall") for channel in range(CHANNELS) for net in ("lbl", "gbl", "gblb")]

# supplies of each subtree with its own HFMCs in the twin run
TREE_SUPPLIES = ["i(vtree)", "i(vddc)"]
TWIN_SUPPLIES = ["i(vtwin)", "i(vtwin_hfmc)"]

# share of the supply that a settled driver may lie off its rail
INPUT_TOLERANCE = 0.1


def column(waves, name):
    if name not in waves:
        raise wave.WaveError(f"the waveform file has no column {name}")
    return waves[name]


def slot_times(vectors=VECTORS):
    """Start, evaluation and settled time of each vector, in seconds."""
    return [((k * PERIOD_NS) * 1e-9, (k * PERIOD_NS + EVALUATE_NS) * 1e-9, ((k + 1) * PERIOD_NS - SETTLE_NS) * 1e-9)
            for k in range(vectors)]


def low_driver(level, supply, net, when):
    share = level / supply
    if share < INPUT_TOLERANCE:
        return True
    if share > 1 - INPUT_TOLERANCE:
        return False
    raise wave.WaveError(f"{net} sits at {share:.0%} of the supply at {when * 1e9:.2f} ns")


def decode(waves, slots):
    """Products of every channel in every vector, read from the LBL, GBL and GBLB drivers."""
    time = waves["time"]
    vectors = []
    for _, _, settled in slots:
        supply = float(wave.at(time, column(waves, "v(vddc)"), settled))
        products = []
        for channel in range(CHANNELS):
            level = {net: float(wave.at(time, column(waves, f"v({net}{channel})"), settled)) for net in ("lbl", "gbl", "gblb")}
            weight = low_driver(level["lbl"], supply, f"lbl{channel}", settled)
            x0 = low_driver(level["gbl"], supply, f"gbl{channel}", settled)
            x1 = low_driver(level["gblb"], supply, f"gblb{channel}", settled)
            products.append(int(weight) * (int(x0) + 2 * int(x1)))
        vectors.append((supply, products))
    return vectors


def read_value(waves, nets, when, supply):
    time = waves["time"]
    return wave.bits_value([float(wave.at(time, column(waves, f"v({net})"), when)) for net in nets], supply)


def check_coverage(vectors):
    """Refuse a vector set without all threes or with a level-1 net that never toggles."""
    if not any(sum(products) == 12 for _, products in vectors):
        raise wave.WaveError("no vector has every product at 3")
    for half in range(2):
        for bit in range(3):
            values = {((products[2 * half] + products[2 * half + 1]) >> bit) & 1 for _, products in vectors}
            if values != {0, 1}:
                raise wave.WaveError(f"level-1 net {LEVEL1[3 * half + bit]} never toggles")


def wrong_sums(waves, vectors, slots, nets=SUM):
    wrong = 0
    for (supply, products), (_, _, settled) in zip(vectors, slots):
        value = read_value(waves, nets, settled, supply)
        if value != sum(products):
            print(f"vector {products}: sum {value}, expected {sum(products)}", flush=True)
            wrong += 1
    return wrong


def levels(waves, vectors, slots):
    """Lowest high and highest low at the 28T inputs, in % of the supply."""
    time = waves["time"]
    highs, lows = [], []
    for (supply, products), (_, _, settled) in zip(vectors, slots):
        halves = [products[0] + products[1], products[2] + products[3]]
        for index, net in enumerate(LEVEL1):
            expected = (halves[index // 3] >> (index % 3)) & 1
            share = 100 * float(wave.at(time, column(waves, f"v({net})"), settled)) / supply
            (highs if expected else lows).append(share)
    if not highs or not lows:
        raise wave.WaveError("the vectors leave the 28T inputs without a high or without a low")
    return min(highs), max(lows)


def delay(waves, sum_waves, vectors, slots, nets, launch_edges=PRODUCTS):
    """Longest time from the last launch edge to the last sum edge over the vectors, in seconds.

    A sum bit that is not at its expected value by the read time counts as the whole rest of the slot.
    """
    time = waves["time"]
    worst = None
    for (supply, products), (_, start, stop) in zip(vectors, slots):
        edges = [wave.crossings(time, column(waves, f"v({net})"), supply / 2, start, stop, edge)
                 for net, edge in launch_edges]
        edges = [times[-1] for times in edges if len(times)]
        if not edges:
            continue
        launch = max(edges)
        outputs = []
        for bit, net in enumerate(nets):
            level = column(sum_waves, f"v({net})")
            if (float(wave.at(sum_waves["time"], level, stop)) > supply / 2) != bool((sum(products) >> bit) & 1):
                print(f"vector {products}: {net} has not settled by {stop * 1e9:.2f} ns", flush=True)
                outputs.append(stop)
                continue
            crossing = wave.crossings(sum_waves["time"], level, supply / 2, launch, stop)
            if len(crossing):
                outputs.append(crossing[-1])
        if outputs:
            worst = max(worst or 0.0, max(outputs) - launch)
    if worst is None:
        raise wave.WaveError("no vector moves a sum bit after its products")
    return worst


def power(waves, current, supply):
    """Mean power drawn from a supply over the run, in watts."""
    time = waves["time"]
    value = np.trapezoid(-column(waves, current) * supply, time) / (time[-1] - time[0])
    if not value > 0:
        raise wave.WaveError(f"{current} delivers no power")
    return value


def window_power(waves, currents, supply, start):
    """Mean power drawn from several supplies from start to the end of the run, in watts."""
    time = waves["time"]
    if not time[0] <= start < time[-1]:
        raise wave.WaveError(f"the power window start {start * 1e9:.2f} ns lies outside the run")
    drawn = -sum(column(waves, current) for current in currents) * supply
    inside = time > start
    window_time = np.concatenate(([start], time[inside]))
    window_drawn = np.concatenate(([np.interp(start, time, drawn)], drawn[inside]))
    value = np.trapezoid(window_drawn, window_time) / (time[-1] - start)
    if not value > 0:
        raise wave.WaveError(f"{' and '.join(currents)} deliver no power")
    return value


def main():
    folder = wave.run_dir()
    waves = wave.load(folder / "subtree.dat")
    slots = slot_times()
    if waves["time"][-1] < slots[-1][2]:
        raise wave.WaveError("the run ends before the last vector settles")
    vectors = decode(waves, slots)
    check_coverage(vectors)
    print(f"{len(vectors)} vectors, sums {[sum(products) for _, products in vectors]}", flush=True)

    # judge the interleaved subtree
    high, low = levels(waves, vectors, slots)
    wave.figure("wrong_sums", wrong_sums(waves, vectors, slots))
    wave.figure("high_level_pct", high)
    wave.figure("low_level_pct", low)
    tree_delay = delay(waves, waves, vectors, slots, SUM)
    tree_power = power(waves, "i(vtree)", column(waves, "v(vddc)"))
    wave.figure("tree_delay_ns", tree_delay * 1e9)
    wave.figure("tree_power_uw", tree_power * 1e6)

    # compare with the all-28T twin when it ran
    requested = float(os.environ.get("SIGNOFF_TWIN", "0")) == 1
    twin_file = folder / "twin.dat"
    if requested and not twin_file.exists():
        raise wave.WaveError(f"twin = 1 but {twin_file} is missing")
    if twin_file.exists():
        compare_twin(waves, wave.load(twin_file), vectors, slots)


def compare_twin(waves, twin, vectors, slots):
    """Delay times power of the twin over that of the subtree, each with its own HFMCs."""
    if len(twin["time"]) != len(waves["time"]) or np.any(twin["time"] != waves["time"]):
        raise wave.WaveError("twin.dat and subtree.dat have different time points")
    supply = column(twin, "v(vddc)")
    start = START_NS * 1e-9
    wave.figure("twin_wrong_sums", wrong_sums(twin, vectors, slots, TWIN_SUM))

    # time both subtrees from the drivers, so each delay carries its own HFMCs
    tree_delay = delay(waves, waves, vectors, slots, SUM, DRIVERS)
    twin_delay = delay(waves, twin, vectors, slots, TWIN_SUM, DRIVERS)
    tree_power = window_power(twin, TREE_SUPPLIES, supply, start)
    twin_power = window_power(twin, TWIN_SUPPLIES, supply, start)
    wave.figure("interleaved_delay_ns", tree_delay * 1e9)
    wave.figure("interleaved_power_uw", tree_power * 1e6)
    wave.figure("twin_delay_ns", twin_delay * 1e9)
    wave.figure("twin_power_uw", twin_power * 1e6)
    fom = (twin_delay * twin_power) / (tree_delay * tree_power)
    wave.figure("fom_ratio", fom)
    return fom


if __name__ == "__main__":
    main()
