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


def twin_files(tree_delay_ns=0.8, twin_delay_ns=1.6, currents_ua=(50.0, 20.0, 75.0, 30.0)):
    """subtree.dat and twin.dat of a twin run, each supply at a constant current."""
    waves = bench_waves(delay_ns=tree_delay_ns)
    sums = bench_waves(delay_ns=twin_delay_ns, sums=subtree.TWIN_SUM)
    twin = {"time": TIME, "v(vddc)": waves["v(vddc)"]}
    twin.update({f"v({net})": sums[f"v({net})"] for net in subtree.TWIN_SUM})
    for name, current in zip(subtree.TREE_SUPPLIES + subtree.TWIN_SUPPLIES, currents_ua):
        twin[name] = np.full_like(TIME, -current * 1e-6)
    return waves, twin


def test_figure_of_merit_counts_each_subtree_with_its_hfmcs(capsys):
    print("twin 0.8 ns slower from the drivers, 1.5 times the power with HFMCs")
    waves, twin = twin_files()
    slots, vectors = readout(waves)
    ratio = subtree.compare_twin(waves, twin, vectors, slots)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)

    # drivers fall 10 ps into their ramp, products 0.2 ns later, sums after their own delay
    assert float(printed["interleaved_delay_ns"]) == pytest.approx(1.0, abs=0.015)
    assert float(printed["twin_delay_ns"]) == pytest.approx(1.8, abs=0.015)
    assert float(printed["interleaved_power_uw"]) == pytest.approx(84.0, rel=1e-6)
    assert float(printed["twin_power_uw"]) == pytest.approx(126.0, rel=1e-6)
    assert float(printed["twin_wrong_sums"]) == 0
    assert ratio == pytest.approx(1.8 * 126.0 / (1.0 * 84.0), rel=0.01)


def test_figure_of_merit_below_one_when_the_twin_wins():
    print("twin faster and at less power")
    waves, twin = twin_files(tree_delay_ns=1.6, twin_delay_ns=0.8, currents_ua=(75.0, 30.0, 50.0, 20.0))
    slots, vectors = readout(waves)
    assert subtree.compare_twin(waves, twin, vectors, slots) == pytest.approx(1.0 * 84.0 / (1.8 * 126.0), rel=0.01)


def test_launch_is_the_latest_driver_edge():
    for late in ("gblb3", "lbl0"):
        print(f"{late} falls 0.3 ns after the other drivers")
        waves = bench_waves()
        waves[f"v({late})"] = np.interp(TIME - 0.3e-9, TIME, waves[f"v({late})"])
        slots, vectors = readout(waves)

        # every driver falls in the all-threes vector
        assert subtree.delay(waves, waves, vectors[:1], slots[:1], subtree.SUM, subtree.DRIVERS) == pytest.approx(
            0.7e-9, abs=15e-12)


def test_power_window_leaves_out_the_start_up():
    print("1 mA of start-up until 1.4 ns, 50 uA after")
    waves = bench_waves()
    start = subtree.START_NS * 1e-9
    current = np.where(TIME < 1.4e-9, -1e-3, -50e-6)
    waves["i(vtree)"] = current
    waves["i(vddc)"] = np.zeros_like(TIME)
    assert subtree.window_power(waves, subtree.TREE_SUPPLIES, SUPPLY, start) == pytest.approx(60e-6, rel=1e-3)

    # a step at 3 ns weighs 1.5 ns of the first current against the rest of the run
    waves["i(vtree)"] = np.where(TIME < 3e-9, -100e-6, -50e-6)
    expected = SUPPLY * (100e-6 * 1.5e-9 + 50e-6 * (TIME[-1] - 3e-9)) / (TIME[-1] - start)
    assert subtree.window_power(waves, subtree.TREE_SUPPLIES, SUPPLY, start) == pytest.approx(expected, rel=1e-3)


def test_power_window_outside_the_run_fails():
    waves = bench_waves()
    waves["i(vddc)"] = np.zeros_like(TIME)
    with pytest.raises(wave.WaveError, match="outside the run"):
        subtree.window_power(waves, subtree.TREE_SUPPLIES, SUPPLY, TIME[-1] + 1e-9)


def test_wrong_twin_sum_takes_the_rest_of_the_slot(capsys):
    print("twin sum of vector 2 off by one")
    waves, twin = twin_files()
    sums = bench_waves(delay_ns=1.6, corrupt=2, sums=subtree.TWIN_SUM)
    twin.update({f"v({net})": sums[f"v({net})"] for net in subtree.TWIN_SUM})
    slots, vectors = readout(waves)
    subtree.compare_twin(waves, twin, vectors, slots)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    launch = slots[2][1] + 10e-12
    assert float(printed["twin_wrong_sums"]) == 1
    assert float(printed["twin_delay_ns"]) == pytest.approx((slots[2][2] - launch) * 1e9, abs=0.015)


def test_twin_file_without_a_supply_column_fails():
    waves, twin = twin_files()
    del twin["i(vtwin_hfmc)"]
    slots, vectors = readout(waves)
    with pytest.raises(wave.WaveError, match="vtwin_hfmc"):
        subtree.compare_twin(waves, twin, vectors, slots)


def test_twin_file_on_other_time_points_fails():
    waves, twin = twin_files()
    twin = {name: values[::2] for name, values in twin.items()}
    slots, vectors = readout(waves)
    with pytest.raises(wave.WaveError, match="time points"):
        subtree.compare_twin(waves, twin, vectors, slots)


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
