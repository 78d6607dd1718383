"""Tests of the unit-delay critical vector search."""

import numpy as np
import pytest

from measure import model_search


def test_two_channel_tree_by_hand():
    # 1 + 1: the bit-0 carry rises at 1 and the bit-1 sum at 2, nothing else moves
    last, values = model_search.settle_units([[1, 1]], 2)
    assert last.tolist() == [[0, 2, 0]]
    assert values.tolist() == [[0, 1, 0]]


def test_two_channel_tree_without_carry():
    last, values = model_search.settle_units([[1, 2]], 2)
    assert last.tolist() == [[1, 1, 0]]
    assert values.tolist() == [[1, 1, 0]]


def test_small_trees_know_their_longest_path():
    print("searching the 2- and 4-channel trees", flush=True)
    assert model_search.critical_vector(2) == ([3, 3], 2, 4)
    vector, units, _ = model_search.critical_vector(4)
    assert (vector, units) == ([3, 3, 3, 3], 4)


def test_eight_channels_cross_six_adders_with_all_threes_among_the_longest():
    print("searching the 65,536 vectors of the 8-channel tree", flush=True)
    vector, units, ties = model_search.critical_vector(8)
    assert units == 6
    assert vector == [3] * 8
    assert 1 < ties < 4 ** 8


def test_sums_are_exact_over_every_vector():
    vectors = model_search.all_vectors(4)
    _, values = model_search.settle_units(vectors, 4)
    assert np.array_equal(values @ (1 << np.arange(values.shape[1])), vectors.sum(axis=1))


@pytest.mark.parametrize("order", [1, -1])
def test_longest_vector_wins_in_either_order(order):
    vectors = [[1, 2], [1, 1]][::order]
    assert model_search.critical_vector(2, vectors) == ([1, 1], 2, 1)


def test_ties_go_to_the_largest_sum():
    assert model_search.critical_vector(2, [[1, 1], [3, 3], [1, 3]])[0] == [3, 3]


@pytest.mark.parametrize("channels", [1, 3, 6])
def test_channel_count_must_be_a_power_of_two(channels):
    with pytest.raises(model_search.SearchError):
        model_search.tree_netlist(channels)


def test_product_out_of_range_fails():
    with pytest.raises(model_search.SearchError, match="outside"):
        model_search.settle_units([[4, 0]], 2)


def test_wrong_width_fails():
    with pytest.raises(model_search.SearchError, match="columns"):
        model_search.settle_units([[1, 1, 1]], 2)


def test_empty_search_fails():
    with pytest.raises(model_search.SearchError):
        model_search.critical_vector(2, np.zeros((0, 2)))


def test_mirror_images_share_a_class():
    assert model_search.canonical((3, 1)) == (1, 3)
    assert model_search.canonical((0, 3, 1, 0)) == (0, 1, 0, 3)
    assert model_search.canonical((3, 3, 0, 1, 2, 0, 0, 0)) == (0, 0, 0, 2, 0, 1, 3, 3)


def test_two_channels_have_ten_classes():
    classes = model_search.mirror_classes(model_search.all_vectors(2))
    assert len(classes) == 10
    assert all(tuple(vector) == model_search.canonical(vector) for vector in classes)


def test_classes_keep_the_unit_delay():
    vectors = model_search.all_vectors(4)
    last, _ = model_search.settle_units(vectors, 4)
    units = dict(zip(map(tuple, vectors), last.max(axis=1)))
    for vector in vectors:
        assert units[tuple(vector)] == units[model_search.canonical(vector)]


def test_pair_of_one_product_in_each_tree_by_hand():
    # T0 = 2 and T1 = 1 meet in the final adder's bit 0 at step 1. Its sum stays low and
    # its carry rises at 2, which raises macv2 at 3. macv0 is T0 bit 0, which never moves.
    last, values = model_search.settle_pair_units([[2, 0]], [[0, 1]], 2)
    assert values.tolist() == [[0, 0, 1, 0, 0]]
    assert last.tolist() == [[0, 0, 3, 0, 0]]


def test_one_bit_compute_adds_one_final_sum_step():
    vectors = model_search.all_vectors(2)
    tree, _ = model_search.settle_units(vectors, 2)
    pair, values = model_search.settle_pair_units(vectors, np.zeros_like(vectors), 2)
    assert np.array_equal(values[:, 0], vectors.sum(axis=1) & 1)
    assert np.array_equal(pair[:, 0], tree[:, 0])
    assert np.array_equal(pair[:, 1:3], np.where(tree[:, 1:] > 0, tree[:, 1:] + 1, 0))
    assert not pair[:, 3:].any()


def test_pair_macv_is_t0_plus_twice_t1():
    first, second = model_search.pair_classes(4)
    _, values = model_search.settle_pair_units(first, second, 4)
    macv = values @ (1 << np.arange(values.shape[1]))
    assert np.array_equal(macv, first.sum(axis=1) + 2 * second.sum(axis=1))
    assert macv.max() == 36


def test_pair_classes_count_unordered_halves():
    print("building the 2-bit classes of 2, 4 and 8 channels", flush=True)
    assert len(model_search.pair_classes(2)[0]) == 55
    assert len(model_search.pair_classes(4)[0]) == 1540
    first, second = model_search.pair_classes(8)
    assert len(first) == 1540 * 1541 // 2
    assert not np.any((first != 0) & (second != 0) & (first != second))


def test_pair_classes_keep_the_unit_delay():
    states = np.array(model_search.PAIR_STATES)
    codes = np.array(list(np.ndindex(*(len(states),) * 4)))
    first, second = states[codes, 0], states[codes, 1]
    last, _ = model_search.settle_pair_units(first, second, 4)
    units = {}
    for code, length in zip(map(tuple, codes), last.max(axis=1)):
        units[code] = length
    for code in units:
        halves = [code[:2], code[2:]]
        halves = [min(half, half[::-1]) for half in halves]
        assert units[code] == units[min(halves) + max(halves)]


@pytest.mark.parametrize("low, high, chain", [(18, 23, 5), (23, 21, 5), (2, 1, 1), (6, 5, 3), (0, 24, 0), (24, 0, 0)])
def test_carry_chain_through_the_final_adder(low, high, chain):
    # T0 and T1 from one channel each, the rest of the vector empty
    first = [[low] + [0] * 7]
    second = [[high] + [0] * 7]
    assert model_search.carry_chain(first, second).tolist() == [chain]


def test_critical_pair_of_two_channels():
    (first, second), units, ties = model_search.critical_pair(2)
    last, _ = model_search.settle_pair_units([first], [second], 2)
    assert units == last.max() == 5
    assert ties == [([1, 3], [1, 0])]


@pytest.mark.parametrize("order", [1, -1])
def test_pair_ties_go_to_the_longest_final_carry_then_the_largest_macv(order):
    # all settle in 4 steps; MACV 12 carries across one final cell, 9 and 18 across two
    first = [[3, 3], [0, 3], [3, 3]][::order]
    second = [[0, 3], [0, 3], [3, 3]][::order]
    _, units, ties = model_search.critical_pair(2, first, second)
    assert units == 4
    assert ties == [([3, 3], [3, 3]), ([0, 3], [0, 3]), ([3, 3], [0, 3])]


@pytest.mark.parametrize("order", [1, -1])
def test_longest_pair_wins_in_either_order(order):
    first = [[2, 0], [1, 1]][::order]
    second = [[0, 1], [0, 0]][::order]
    assert model_search.critical_pair(2, first, second)[:2] == (([2, 0], [0, 1]), 3)


def test_eight_channel_pair_search_carries_through_the_final_adder():
    print("searching the 2-bit classes of 8 channels", flush=True)
    (first, second), units, ties = model_search.critical_pair(8)
    assert units == 9
    assert (sum(first), sum(second)) == (23, 21)
    assert model_search.carry_chain([first], [second]).tolist() == [5]


@pytest.mark.parametrize("first, second, match", [
    ([[1, 2]], [[2, 2]], "differ"),
    ([[1, 4]], [[0, 0]], "outside"),
    ([[1, 2]], [[0, 0], [0, 0]], "different vector counts"),
    ([[1, 2, 0]], [[0, 0, 0]], "columns"),
])
def test_impossible_pairs_fail(first, second, match):
    with pytest.raises(model_search.SearchError, match=match):
        model_search.settle_pair_units(first, second, 2)


def test_empty_pair_search_fails():
    with pytest.raises(model_search.SearchError):
        model_search.critical_pair(2, np.zeros((0, 2)), np.zeros((0, 2)))
