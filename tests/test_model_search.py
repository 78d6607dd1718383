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
