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


def buffer_waves(delay_rise_ns, delay_fall_ns, invert=False, drop_last=False):
    """A buffer input toggling every 2 ns and an output that follows each edge after its delay."""
    time = np.arange(0, 16e-9, 5e-12)
    edges = [2.5e-9 + 2e-9 * index for index in range(5)]
    source = np.zeros_like(time)
    load = np.zeros_like(time)
    for index, when in enumerate(edges):
        level = SUPPLY if index % 2 == 0 else 0.0
        source = np.where(time >= when, level, source)
        if drop_last and index == len(edges) - 1:
            continue
        delay = (delay_rise_ns if level else delay_fall_ns) * 1e-9
        out = (SUPPLY - level) if invert else level
        load = np.where(time >= when + delay, out, load)
    if invert:
        load = np.where(time < edges[0], SUPPLY, load)
    return {"time": time, "v(vddc)": np.full_like(time, SUPPLY), "v(buf_t)": source, "v(buf_macv)": load}


def test_buffer_delay_takes_the_slower_edge_in_both_orders():
    print("buffer with a 0.10 ns rise and 0.25 ns fall, then the other way round")
    assert cells.buffer_delay(buffer_waves(0.10, 0.25)) == pytest.approx(0.25, abs=0.01)
    assert cells.buffer_delay(buffer_waves(0.25, 0.10)) == pytest.approx(0.25, abs=0.01)
    assert cells.buffer_delay(buffer_waves(0.05, 0.05)) == pytest.approx(0.05, abs=0.01)


def test_an_inverted_or_stuck_buffer_takes_the_whole_span():
    print("inverted buffer and a buffer that misses its last edge")
    assert cells.buffer_delay(buffer_waves(0.1, 0.1, invert=True)) >= 1.9
    assert cells.buffer_delay(buffer_waves(0.1, 0.1, drop_last=True)) > 5


def test_buffer_delay_needs_its_waves():
    print("missing buffer columns and an input that never moves")
    waves = buffer_waves(0.1, 0.1)
    del waves["v(buf_macv)"]
    with pytest.raises(wave.WaveError):
        cells.buffer_delay(waves)
    waves = buffer_waves(0.1, 0.1)
    waves["v(buf_t)"] = np.zeros_like(waves["time"])
    with pytest.raises(wave.WaveError):
        cells.buffer_delay(waves)
