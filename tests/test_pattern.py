"""Tests of the macro bench pattern."""

import re

from measure import pattern


def test_sequence_follows_the_bench_plan():
    modes = [cycle.mode for cycle in pattern.sequence()]
    assert modes[:35] == ["idle"] + ["write"] * 16 + ["compute"] * 8 + ["read"] + ["compute"] * 8 + ["read"]
    assert set(modes[35:-1]) == {"read"} and modes[-1] == "idle"


def test_every_written_bit_is_observed():
    assert pattern.unobserved_bits(pattern.sequence()) == []


def test_unobserved_bits_names_each_hidden_bit():
    cycles = [pattern.Cycle("write", 2, 0x0F), pattern.Cycle("write", 3, 0xF0),
              pattern.compute(2, [3, 0, 3, 0, 0, 0, 0, 0]), pattern.Cycle("read", 3)]
    assert pattern.unobserved_bits(cycles) == [(2, 1), (2, 3), (2, 4), (2, 5), (2, 6), (2, 7)]
    cycles.append(pattern.compute(2, [0, 1, 0, 2, 1, 1, 1, 1]))
    assert pattern.unobserved_bits(cycles) == []


def test_readback_covers_the_rows_the_computes_miss():
    reads = [cycle.row for cycle in pattern.sequence() if cycle.mode == "read"]
    assert reads[:2] == [3, 13]
    assert {11, 14} <= set(reads[2:])


def test_neighbouring_rows_are_complementary():
    for row in range(0, 16, 2):
        assert pattern.WEIGHTS[row] ^ pattern.WEIGHTS[row + 1] == 0xFF


def test_vectors_cover_the_named_cases():
    sums = [cycle.expected_macv() for cycle in pattern.sequence() if cycle.mode == "compute"]
    assert len(sums) == 16
    assert 24 in sums
    assert 0 in sums
    single = [cycle for cycle in pattern.sequence() if cycle.mode == "compute" and sum(map(bool, cycle.inputs)) == 1]
    assert single


def test_expected_sum_uses_each_channel_weight():
    cycle = pattern.Cycle("compute", 0, 0, (3, 0, 0, 0, 0, 0, 0, 2))
    assert cycle.expected_macv([0b10000001]) == 5
    assert cycle.expected_macv([0b00000001]) == 3
    assert cycle.expected_macv([0b10000000]) == 2


def test_pin_levels_split_inputs_lsb_first():
    levels = pattern.pin_levels(pattern.Cycle("compute", 5, 0, (1, 2, 0, 0, 0, 0, 0, 3)))
    assert levels["x0"] and not levels["x1"]
    assert not levels["x2"] and levels["x3"]
    assert levels["x14"] and levels["x15"]
    assert levels["ce"] and not levels["we"] and not levels["re"]
    assert levels["addr0"] and not levels["addr1"] and levels["addr2"]


def test_stimulus_times_rise_and_file_is_current():
    text = pattern.macro_stimulus() + pattern.channel_stimulus()
    for line in text.splitlines():
        if line.startswith("V"):
            times = [float(value) for value in re.findall(r"([0-9.]+)n", line)]
            assert all(later > earlier for earlier, later in zip(times, times[1:])), line
    assert pattern.main(["--check"]) == 0
