"""Tests of the subtree bench readout."""

import numpy as np
import pytest

from measure import subtree, wave

SUPPLY = 1.2
# weight bits and 2-bit inputs of the four channels
VECTORS = [((1, 1, 1, 1), (3, 3, 3, 3)), ((1, 1, 1, 1), (1, 2, 1, 2)), ((1, 0, 1, 1), (3, 1, 2, 3)),
           ((1, 1, 1, 1), (0, 0, 0, 0)), ((1, 1, 0, 1), (2, 3, 1, 3)), ((0, 1, 1, 0), (3, 1, 2, 0)),
           ((1, 1, 1, 1), (3, 1, 1, 3)), ((1, 1, 1, 0), (2, 2, 3, 3))]
TIME = np.arange(0, 40e-9 + 5e-12, 10e-12)
PRODUCT_NS = 0.2


def pulses(states, start_ns, high, low=0.0):
    """High from each vector's start, and the state's level from start_ns into the vector."""
    points_t, points_v = [0.0], [high]
    for slot, level in enumerate(states):
        begin = slot * subtree.PERIOD_NS * 1e-9
        switch = begin + start_ns * 1e-9
        points_t += [begin + 20e-12, switch, switch + 20e-12, (slot + 1) * subtree.PERIOD_NS * 1e-9]
        points_v += [high, high, level, level]
    return np.interp(TIME, points_t, points_v)


def products(weights, inputs):
    return [weight * value for weight, value in zip(weights, inputs)]


def bench_waves(delay_ns=0.8, highs=(1.0, 1.0), lows=(0.0, 0.0), current_ua=50.0, corrupt=None, sums=subtree.SUM):
    """Ideal bench waveforms: drivers fall at evaluation, products rise, level-1 and sum nets follow."""
    waves = {"time": TIME, "v(vddc)": np.full_like(TIME, SUPPLY), "i(vtree)": np.full_like(TIME, -current_ua * 1e-6)}
    evaluate = subtree.EVALUATE_NS
    for channel in range(subtree.CHANNELS):
        waves[f"v(lbl{channel})"] = pulses([0.0 if w[channel] else SUPPLY for w, _ in VECTORS], evaluate, SUPPLY)
        waves[f"v(gbl{channel})"] = pulses([0.0 if x[channel] & 1 else SUPPLY for _, x in VECTORS], evaluate, SUPPLY)
        waves[f"v(gblb{channel})"] = pulses([0.0 if x[channel] & 2 else SUPPLY for _, x in VECTORS], evaluate, SUPPLY)
        for bit in range(2):
            # products reset to 0 in precharge and rise during evaluation
            levels = [SUPPLY * ((products(w, x)[channel] >> bit) & 1) for w, x in VECTORS]
            waves[f"v(p{channel}_{bit})"] = SUPPLY - pulses([SUPPLY - level for level in levels], evaluate + PRODUCT_NS, SUPPLY)

    # level-1 nets, the first half at the first high and low, the second at the second
    for index, net in enumerate(subtree.LEVEL1):
        half = index // 3
        bits = [((sum(products(w, x)[2 * half:2 * half + 2]) >> (index % 3)) & 1) for w, x in VECTORS]
        levels = [SUPPLY * (highs[half] if bit else lows[half]) for bit in bits]
        waves[f"v({net})"] = SUPPLY - pulses([SUPPLY - level for level in levels], evaluate + PRODUCT_NS + 0.3, SUPPLY)

    # sums settle the given delay after the products
    totals = [sum(products(w, x)) for w, x in VECTORS]
    if corrupt is not None:
        totals[corrupt] ^= 1
    for bit, net in enumerate(sums):
        levels = [SUPPLY * ((total >> bit) & 1) for total in totals]
        waves[f"v({net})"] = SUPPLY - pulses([SUPPLY - level for level in levels], evaluate + PRODUCT_NS + delay_ns, SUPPLY)
    return waves


def readout(waves):
    slots = subtree.slot_times()
    vectors = subtree.decode(waves, slots)
    return slots, vectors


def test_products_sums_and_delay():
    print("ideal subtree, 0.8 ns from products to sums")
    waves = bench_waves()
    slots, vectors = readout(waves)
    assert [sum(products) for _, products in vectors] == [12, 6, 8, 0, 8, 3, 8, 7]
    subtree.check_coverage(vectors)
    assert subtree.wrong_sums(waves, vectors, slots) == 0
    assert subtree.delay(waves, waves, vectors, slots, subtree.SUM) == pytest.approx(0.8e-9, abs=15e-12)


def test_unsettled_sum_bit_takes_the_rest_of_the_slot():
    print("one sum bit still wrong at its read time")
    waves = bench_waves(corrupt=2)
    slots, vectors = readout(waves)
    launch = slots[2][1] + (PRODUCT_NS + 0.01) * 1e-9
    assert subtree.delay(waves, waves, vectors, slots, subtree.SUM) == pytest.approx(slots[2][2] - launch, abs=15e-12)


def test_wrong_sum_is_counted():
    print("one sum off by one")
    waves = bench_waves(corrupt=2)
    slots, vectors = readout(waves)
    assert subtree.wrong_sums(waves, vectors, slots) == 1


@pytest.mark.parametrize("highs, lows", [((0.9, 0.85), (0.05, 0.12)), ((0.85, 0.9), (0.12, 0.05))])
def test_levels_take_the_lowest_high_and_highest_low(highs, lows):
    print(f"highs {highs}, lows {lows}")
    waves = bench_waves(highs=highs, lows=lows)
    slots, vectors = readout(waves)
    high, low = subtree.levels(waves, vectors, slots)
    assert high == pytest.approx(85.0, abs=0.01)
    assert low == pytest.approx(12.0, abs=0.01)


def test_power_and_figure_of_merit():
    print("twin twice as slow at 1.5 times the power")
    waves = bench_waves(delay_ns=0.8, current_ua=50.0)
    twin = bench_waves(delay_ns=1.6, sums=subtree.TWIN_SUM)
    twin["i(vtwin)"] = np.full_like(TIME, -75e-6)
    slots, vectors = readout(waves)
    tree_power = subtree.power(waves, "i(vtree)", waves["v(vddc)"])
    twin_power = subtree.power(twin, "i(vtwin)", twin["v(vddc)"])
    assert tree_power == pytest.approx(60e-6, rel=1e-6)
    ratio = (subtree.delay(waves, twin, vectors, slots, subtree.TWIN_SUM) * twin_power) / (
        subtree.delay(waves, waves, vectors, slots, subtree.SUM) * tree_power)
    assert ratio == pytest.approx(3.0, rel=0.03)


def test_reversed_supply_current_fails():
    waves = bench_waves(current_ua=-50.0)
    with pytest.raises(wave.WaveError, match="no power"):
        subtree.power(waves, "i(vtree)", waves["v(vddc)"])


def test_driver_off_its_rails_fails():
    waves = bench_waves()
    waves["v(gblb2)"] = np.full_like(TIME, SUPPLY / 2)
    with pytest.raises(wave.WaveError, match="gblb2"):
        readout(waves)


def test_vectors_without_all_threes_fail():
    _, vectors = readout(bench_waves())
    with pytest.raises(wave.WaveError, match="every product at 3"):
        subtree.check_coverage(vectors[1:])


def test_missing_column_fails():
    waves = bench_waves()
    del waves["v(xsub.v1)"]
    slots, vectors = readout(waves)
    with pytest.raises(wave.WaveError, match="xsub.v1"):
        subtree.levels(waves, vectors, slots)


def test_missing_twin_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TWIN", "1")
    with pytest.raises(wave.WaveError, match="missing"):
        subtree.main()
    print("main run without twin.dat")
    waves = bench_waves()
    names = [name for name in waves if name != "time"]
    rows = np.column_stack([waves["time"]] + [waves[name] for name in names])
    np.savetxt(tmp_path / "subtree.dat", rows, header=" ".join(["time"] + names), comments="")
    with pytest.raises(wave.WaveError, match="twin.dat"):
        subtree.main()
