"""Tests of the truth-table readout of the cells bench."""

import itertools

import numpy as np
import pytest

from measure import cells, wave

SUPPLY = 1.2
FULL_ADDER = [("fa14", [["fa_a"], ["fa_b"], ["fa_ci"]], ["fa14_s", "fa14_co"], 8)]
VECTORS = list(itertools.product((0, 1), repeat=3))
TIMES = cells.sample_times(len(VECTORS))


def steps(levels, delay_ns=0.0):
    """A waveform that takes each level from its slot start plus the delay, with 20 ps edges."""
    time = np.arange(0, 20e-9, 10e-12)
    points_t, points_v = [0.0], [levels[0]]
    for slot, level in enumerate(levels[1:], start=1):
        start = (cells.START_NS + slot * cells.PERIOD_NS + delay_ns) * 1e-9
        points_t += [start, start + 20e-12]
        points_v += [points_v[-1], level]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return time, np.interp(time, points_t, points_v)


def full_adder_waves(high=1.0, low=0.0, swap=False):
    waves = {}
    for index, net in enumerate(("fa_a", "fa_b", "fa_ci")):
        time, waves[f"v({net})"] = steps([SUPPLY * vector[index] for vector in VECTORS])
    totals = [sum(vector) for vector in VECTORS]
    sums = [(total & 1) for total in totals]
    carries = [(total >> 1) for total in totals]
    if swap:
        sums, carries = carries, sums
    for net, bits in (("fa14_s", sums), ("fa14_co", carries)):
        # outputs settle 1.5 ns after their inputs
        waves[f"v({net})"] = steps([SUPPLY * (high if bit else low) for bit in bits], 1.5)[1]
    waves["time"] = time
    waves["v(vddc)"] = np.full_like(time, SUPPLY)
    return waves


def test_settled_levels_give_the_worst_distance():
    print("full adder with highs at 95% and lows at 3%")
    wrong, worst = cells.check(full_adder_waves(0.95, 0.03), FULL_ADDER, TIMES)
    assert wrong == 0
    assert worst == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("high, low, expected", [(0.95, 0.07, 7.0), (0.93, 0.05, 7.0)])
def test_worst_is_taken_from_either_rail(high, low, expected):
    print(f"highs at {high:.0%}, lows at {low:.0%}")
    assert cells.check(full_adder_waves(high, low), FULL_ADDER, TIMES)[1] == pytest.approx(expected, abs=0.01)


def test_swapped_outputs_count_every_wrong_bit():
    print("sum and carry swapped")
    wrong, worst = cells.check(full_adder_waves(swap=True), FULL_ADDER, TIMES)
    # sum and carry differ in the six vectors that add to 1 or 2
    assert wrong == 12
    assert worst == pytest.approx(100.0)


def test_early_sample_reads_the_old_outputs():
    print("sampling 0.1 ns after each input change")
    early = [time - (cells.PERIOD_NS - 2 * cells.SETTLE_NS) * 1e-9 for time in TIMES]
    wrong, _ = cells.check(full_adder_waves(), FULL_ADDER, early)
    assert wrong > 0


def test_missing_column_fails():
    waves = full_adder_waves()
    del waves["v(fa14_co)"]
    with pytest.raises(wave.WaveError, match="fa14_co"):
        cells.check(waves, FULL_ADDER, TIMES)


def test_input_off_its_rails_fails():
    waves = full_adder_waves()
    waves["v(fa_b)"] = waves["v(fa_b)"] * 0.5 + 0.3
    with pytest.raises(wave.WaveError, match="fa_b"):
        cells.check(waves, FULL_ADDER, TIMES)


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wave.WaveError, match="missing"):
        cells.main()
    print("garbled file")
    (tmp_path / "cells.dat").write_text("time v(vddc)\n0 1.2\n1e-9 x\n2e-9 1.2\n")
    with pytest.raises(wave.WaveError, match="unreadable"):
        cells.main()
