"""Tests of the macro bench pattern."""

import re

from measure import pattern


def test_sequence_follows_the_bench_plan():
    cycles = pattern.sequence()
    modes = [cycle.mode for cycle in cycles]
    plan = ["idle"] + ["write"] * 16 + ["compute"] * 8 + ["read"] + ["compute"] * 17 + ["read"]
    assert modes[:len(plan)] == plan
    assert set(modes[len(plan):-1]) == {"read"} and modes[-1] == "idle"
    assert sum(cycle.two_bit for cycle in cycles) == 6


# Every compute of the macro pattern as (cycle index, row, inputs, mode). The
# energy figures average over these cycles, and each window carries the recharge
# of the cycle before it, so the list is fixed here to keep them comparable.
COMPUTES = [
    (17, 0, (3, 3, 3, 3, 3, 3, 3, 3), "1b"),
    (18, 1, (3, 3, 3, 3, 3, 3, 3, 3), "1b"),
    (19, 0, (0, 0, 0, 0, 0, 0, 0, 0), "1b"),
    (20, 0, (0, 0, 0, 0, 0, 3, 0, 0), "1b"),
    (21, 2, (3, 0, 3, 0, 3, 0, 3, 0), "1b"),
    (22, 3, (0, 3, 0, 3, 0, 3, 0, 3), "1b"),
    (23, 4, (1, 2, 1, 2, 1, 2, 1, 2), "1b"),
    (24, 5, (3, 1, 2, 1, 2, 1, 2, 1), "1b"),
    (26, 14, (0, 3, 0, 3, 0, 3, 0, 3), "1b"),
    (27, 6, (3, 3, 3, 3, 0, 0, 0, 0), "1b"),
    (28, 7, (0, 0, 0, 0, 3, 3, 3, 3), "1b"),
    (29, 8, (3, 1, 2, 3, 0, 1, 2, 3), "1b"),
    (30, 10, (3, 1, 0, 3, 3, 3, 3, 3), "1b"),
    (31, 12, (1, 1, 1, 1, 1, 1, 1, 1), "1b"),
    (32, 10, (2, 3, 2, 3, 2, 3, 2, 3), "1b"),
    (33, 12, (0, 3, 1, 2, 3, 2, 1, 0), "1b"),
    (34, 8, (3, 3, 3, 3, 3, 3, 3, 3), "2b"),
    (35, 14, (3, 3, 3, 3, 3, 3, 3, 2), "2b"),
    (36, 13, (0, 0, 0, 0, 0, 0, 3, 0), "2b"),
    (37, 10, (1, 2, 3, 0, 3, 1, 2, 3), "2b"),
    (38, 8, (3, 2, 1, 3, 2, 1, 3, 2), "1b"),
    (39, 11, (2, 1, 0, 3, 1, 2, 3, 1), "2b"),
    (40, 12, (3, 3, 3, 3, 3, 3, 3, 3), "2b"),
    (41, 0, (3, 2, 2, 2, 1, 3, 3, 0), "1b"),
    (42, 0, (0, 2, 2, 1, 3, 3, 2, 3), "1b"),
]


def test_computes_their_modes_and_order_are_fixed():
    print("comparing every compute of the pattern with the fixed list")
    cycles = pattern.sequence()
    found = [(index, cycle.row, tuple(cycle.inputs), "2b" if cycle.two_bit else "1b")
             for index, cycle in enumerate(cycles) if cycle.mode == "compute"]
    assert found == COMPUTES
    assert [cycle.mode for cycle in cycles[16:18]] == ["write", "compute"]
    assert cycles[25].mode == "read" and cycles[43].mode == "read"


def test_channel_bench_stops_after_its_last_capture():
    cycles = pattern.channel_sequence()
    assert cycles[-1].mode == "idle" and cycles[-2].mode == "read"
    assert pattern.CHANNEL_STANDBY_NS == 0
    # the read is captured again at the end of the idle cycle, 0.5 ns before the stop edge
    assert pattern.stop_ns(cycles, pattern.CHANNEL_STANDBY_NS) == pattern.edge_ns(len(cycles)) + 1.0
    assert "tstop = 173n" in pattern.channel_stimulus()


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
    assert set(reads[2:]) == {2, 6, 7}


def test_low_rows_are_complementary_and_pairs_hold_2bit_weights():
    for row in range(0, 8, 2):
        assert pattern.WEIGHTS[row] ^ pattern.WEIGHTS[row + 1] == 0xFF
    assert pattern.pair_rows([3, 0, 1, 2, 0, 0, 0, 0]) == [0b00000101, 0b11110110]
    assert pattern.WEIGHTS[8:10] == [0xFF, 0x00]


def test_vectors_cover_the_named_cases():
    computes = [cycle for cycle in pattern.sequence() if cycle.mode == "compute"]
    one_bit = [cycle.expected_macv() for cycle in computes if not cycle.two_bit]
    two_bit = [cycle.expected_macv() for cycle in computes if cycle.two_bit]
    assert len(one_bit) == 19
    assert 24 in one_bit and 0 in one_bit and one_bit[-2:] == [16, 16]
    assert 72 in two_bit and 64 in two_bit
    single = [cycle for cycle in computes if sum(map(bool, cycle.inputs)) == 1]
    assert any(cycle.two_bit for cycle in single) and not all(cycle.two_bit for cycle in single)

    # both mode changes, and a 2-bit compute with addr0 high
    pairs = list(zip(computes, computes[1:]))
    assert any(not a.two_bit and b.two_bit for a, b in pairs)
    assert any(a.two_bit and not b.two_bit for a, b in pairs)
    assert any(cycle.two_bit and cycle.row & 1 for cycle in computes)


def test_2bit_sum_reads_the_odd_row_inverted():
    weights = [0] * 16
    weights[4], weights[5] = 0b00000011, 0b11111101
    cycle = pattern.compute2(5, [3, 2, 0, 0, 0, 0, 0, 1])
    assert cycle.weight_bits(weights, 0) == (1, 0)
    assert cycle.weight_bits(weights, 1) == (1, 1)
    assert cycle.weight_bits(weights, 7) == (0, 0)
    assert cycle.expected_macv(weights) == 3 * 1 + 2 * 3
    assert pattern.compute(5, [3, 2, 0, 0, 0, 0, 0, 1]).expected_macv(weights) == 3 + 1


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
    assert not levels["wb2"]
    assert pattern.pin_levels(pattern.compute2(5, [0] * 8))["wb2"]
    assert not pattern.pin_levels(pattern.Cycle("idle", wb2=True))["wb2"]


def test_stimulus_times_rise_and_file_is_current():
    text = pattern.macro_stimulus() + pattern.channel_stimulus()
    for line in text.splitlines():
        if line.startswith("V"):
            times = [float(value) for value in re.findall(r"([0-9.]+)n", line)]
            assert all(later > earlier for earlier, later in zip(times, times[1:])), line
    assert pattern.main(["--check"]) == 0
