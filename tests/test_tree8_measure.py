"""Tests of the tree8 bench readout."""

import numpy as np
import pytest

from helpers import write_table
from measure import tree8, wave

SUPPLY = 1.08
# products of channels 0 to 7, as the deck drives them
VECTORS = [[3, 3, 3, 3, 3, 3, 3, 3], [1, 3, 1, 2, 3, 1, 2, 3], [3, 3, 3, 2, 1, 0, 3, 1],
           [3, 0, 2, 3, 1, 3, 2, 1], [0, 1, 3, 1, 2, 3, 0, 3]]
SUMS = [24, 16, 16, 15, 13]
TIME = np.arange(0, 40e-9 + 5e-12, 10e-12)
RAMP = 20e-12


def steps(levels, rises, falls):
    """A waveform at 0 that rises to each level at its rise time and returns to 0 at its fall time."""
    points_t, points_v = [0.0], [0.0]
    for level, rise, fall in zip(levels, rises, falls):
        points_t += [rise, rise + RAMP, fall, fall + RAMP]
        points_v += [0.0, level, level, 0.0]
    return np.interp(TIME, points_t, points_v)


def bench_waves(vectors=VECTORS, delay_ns=1.2, reset_ns=0.5, late=None, stuck=None, corrupt=None):
    """Ideal waveforms: products rise at each evaluation, and outputs follow after delay_ns.

    late = (vector, bit, ns) moves one output edge, stuck = (vector, bit) keeps one output high through
    the next reset, corrupt = vector flips bit 0 of that vector's word.
    """
    slots = tree8.slot_times(len(vectors))
    rises = [slot.evaluate for slot in slots]
    falls = [slot.start + tree8.PERIOD_NS * 1e-9 for slot in slots]
    waves = {"time": TIME, "v(vddc)": np.full_like(TIME, SUPPLY)}
    for channel in range(tree8.CHANNELS):
        for bit in range(2):
            levels = [SUPPLY * ((products[channel] >> bit) & 1) for products in vectors]
            waves[f"v(p{channel}_{bit})"] = steps(levels, rises, falls)

    words = [sum(products) for products in vectors]
    if corrupt is not None:
        words[corrupt] ^= 1
    for bit, net in enumerate(tree8.OUTPUTS):
        levels = [SUPPLY * ((word >> bit) & 1) for word in words]
        out_rises = [rise + delay_ns * 1e-9 for rise in rises]
        out_falls = [fall + reset_ns * 1e-9 for fall in falls]
        if late is not None and late[1] == bit:
            out_rises[late[0]] += late[2] * 1e-9
        if stuck is not None and stuck[1] == bit:
            out_falls[stuck[0]] += tree8.PERIOD_NS * 1e-9
        waves[f"v({net})"] = steps(levels, out_rises, out_falls)
    return waves


def readout(waves, count=len(VECTORS)):
    slots = tree8.slot_times(count)
    return slots, tree8.decode(waves, slots)


def test_sums_and_delays():
    print("ideal tree8, 1.2 ns to settle and 0.5 ns to reset")
    waves = bench_waves()
    slots, vectors = readout(waves)
    assert [sum(products) for _, products in vectors] == SUMS
    tree8.check_coverage(vectors)
    assert tree8.wrong_sums(waves, vectors, slots) == 0
    delay, reset = tree8.delays(waves, vectors, slots)
    assert delay == pytest.approx(1.2e-9, abs=5e-12)
    assert reset == pytest.approx(0.5e-9, abs=5e-12)


@pytest.mark.parametrize("late", [(1, 4, 0.6), (3, 0, 0.6)])
def test_delay_takes_the_slowest_bit(late):
    print(f"vector {late[0]}, t{late[1]} rises {late[2]} ns late")
    waves = bench_waves(late=late)
    slots, vectors = readout(waves)
    delay, _ = tree8.delays(waves, vectors, slots)
    assert delay == pytest.approx(1.8e-9, abs=5e-12)


def test_wrong_word_counts_and_takes_the_whole_slot():
    print("bit 0 of the third word wrong")
    waves = bench_waves(corrupt=2)
    slots, vectors = readout(waves)
    assert tree8.wrong_sums(waves, vectors, slots) == 1
    delay, _ = tree8.delays(waves, vectors, slots)
    assert delay == pytest.approx(tree8.PERIOD_NS * 1e-9)


def test_output_still_high_after_reset_fails():
    print("t4 of the first vector stays high through the reset")
    waves = bench_waves(stuck=(0, 4))
    slots, vectors = readout(waves)
    assert tree8.wrong_sums(waves, vectors, slots) == 1
    _, reset = tree8.delays(waves, vectors, slots)
    assert reset == pytest.approx(tree8.PERIOD_NS * 1e-9)


def test_late_bit_past_its_read_time_is_wrong():
    print("t3 of the fourth vector rises after its read")
    waves = bench_waves(late=(3, 3, 3.0))
    slots, vectors = readout(waves)
    assert tree8.wrong_sums(waves, vectors, slots) == 1
    assert tree8.delays(waves, vectors, slots)[0] == pytest.approx(tree8.PERIOD_NS * 1e-9)


@pytest.mark.parametrize("a, b, bits, expected", [
    (7, 9, 4, True), (11, 5, 4, True), (8, 8, 4, False), (7, 8, 4, False), (5, 11, 4, True),
    (3, 5, 3, True), (5, 3, 3, True), (6, 6, 3, False), (1, 3, 2, True), (3, 3, 2, False)])
def test_full_carry(a, b, bits, expected):
    assert tree8.full_carry(a, b, bits) == expected


@pytest.mark.parametrize("dropped, message", [
    ([0], "every product at 3"), ([1, 2], "add4_14t"), ([3], "subtree 0"), ([4], "subtree 1")])
def test_vectors_without_coverage_fail(dropped, message):
    vectors = [vector for index, vector in enumerate(VECTORS) if index not in dropped]
    waves = bench_waves(vectors=vectors)
    _, decoded = readout(waves, len(vectors))
    with pytest.raises(wave.WaveError, match=message):
        tree8.check_coverage(decoded)


def test_output_that_never_changes_fails():
    vectors = [VECTORS[0], VECTORS[1], VECTORS[2], [3, 0, 2, 3, 1, 3, 3, 1], [0, 1, 3, 2, 2, 3, 0, 3]]
    assert [sum(products) for products in vectors] == [24, 16, 16, 16, 14]
    _, decoded = readout(bench_waves(vectors=vectors))
    with pytest.raises(wave.WaveError, match="t0 does not take both"):
        tree8.check_coverage(decoded)


def test_product_off_its_rails_fails():
    waves = bench_waves()
    waves["v(p5_1)"] = np.full_like(TIME, SUPPLY / 2)
    with pytest.raises(wave.WaveError, match="p5_1"):
        readout(waves)


def test_product_high_in_the_reset_fails():
    waves = bench_waves()
    waves["v(p2_0)"] = np.full_like(TIME, SUPPLY)
    with pytest.raises(wave.WaveError, match="p2_0 is still high"):
        readout(waves)


def test_missing_output_column_fails():
    waves = bench_waves()
    del waves["v(t2)"]
    slots, vectors = readout(waves)
    with pytest.raises(wave.WaveError, match=r"v\(t2\)"):
        tree8.wrong_sums(waves, vectors, slots)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    print("main on an ideal tree8.dat")
    waves = bench_waves()
    write_table(tmp_path / "tree8.dat", waves, list(waves))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tree8.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["wrong_sums"]) == 0
    assert float(printed["delay_ns"]) == pytest.approx(1.2, abs=0.005)
    assert float(printed["reset_ns"]) == pytest.approx(0.5, abs=0.005)


def test_main_without_waveforms_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wave.WaveError, match="tree8.dat is missing"):
        tree8.main()


def test_main_on_a_short_run_fails(tmp_path, monkeypatch):
    waves = bench_waves()
    short = {name: values[TIME < 20e-9] for name, values in waves.items()}
    write_table(tmp_path / "tree8.dat", short, list(short))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wave.WaveError, match="ends before"):
        tree8.main()
