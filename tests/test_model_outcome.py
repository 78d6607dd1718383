"""Tests of the model's worst case from outcome sets."""

import numpy as np
import pytest

from measure import model, model_bound, model_outcome, model_search


def known_params():
    return model.read_params(model.KNOWN_PARAMS)


def exhaustive_ps(params, channels):
    """Slowest 1-bit class of every mirror class, from the class bound's own final adder."""
    vectors = model_search.mirror_classes(model_search.all_vectors(channels))
    delays = model_bound.class_bound(vectors, np.zeros_like(vectors), params, channels=channels)
    return int(round(delays.max() * 1000)), delays, vectors


def delay_ps(params, vector):
    vector = np.array([vector])
    return int(round(model_bound.class_bound(vector, np.zeros_like(vector), params, channels=vector.shape[1])[0] * 1000))


def test_ripple_chains_its_carries():
    adders, count, outputs = model_outcome.ripple(3)
    assert adders == [(0, 3, None, 6, 7), (1, 4, 7, 8, 9), (2, 5, 9, 10, 11)]
    assert count == 12 and outputs == [6, 8, 10, 11]


def test_leaf_outcomes_keep_the_first_vector_of_each():
    print("building the outcomes of a 2-channel adder", flush=True)
    outcomes = model_outcome.leaf_outcomes(known_params(), 2)
    assert outcomes.vectors.shape[1] == 2 and len(outcomes.vectors) < 16
    assert [0, 0] in outcomes.vectors.tolist()
    table = model_bound.tree_table(known_params(), 2, outcomes.vectors)
    for mine, theirs in zip(outcomes.nets, table):
        assert np.array_equal(mine.events, theirs.events)


def test_combined_outcomes_match_the_whole_tree():
    print("combining 2-channel outcomes into 4-channel ones", flush=True)
    params = known_params()
    _, _, table = model_bound.picoseconds(params)
    outcomes = model_outcome.combine(model_outcome.leaf_outcomes(params, 2), 2, table)
    whole = model_bound.tree_table(params, 4, outcomes.vectors)
    assert len(outcomes.nets) == len(whole) == 4
    for mine, theirs in zip(outcomes.nets, whole):
        assert np.array_equal(mine.events, theirs.events) and np.array_equal(mine.latest, theirs.latest)
    every = model_bound.tree_table(params, 4)
    assert len(outcomes.vectors) == model_bound.outcome_ids(every).max() + 1


def test_tail_adds_the_final_sum_and_the_buffer():
    params = known_params()
    _, buffer, table = model_bound.picoseconds(params)
    rows = 1
    late = model_bound.Net(np.array([[400] + [model_bound.NONE] * (model_bound.CHANGES - 1)]),
                           np.zeros(rows, dtype=bool), np.array([400]))
    quiet = model_bound.quiet(rows)
    delay, loose = model_outcome.tail([quiet, late], buffer, table)
    assert delay[0] == 400 + 300 + 100 and not loose[0]
    delay, _ = model_outcome.tail([late, quiet], buffer, table)
    assert delay[0] == 400 + 100
    delay, _ = model_outcome.tail([quiet, quiet], buffer, table)
    assert delay[0] == 0


def test_without_final_zeroes_one_arc_and_leaves_the_input():
    params = known_params()
    tree = model_outcome.without_final(params)
    assert tree["fa28_final_sum_from_data_ns"] == 0.0 and params["fa28_final_sum_from_data_ns"] == 0.3
    assert {name for name in params if tree[name] != params[name]} == {"fa28_final_sum_from_data_ns"}
    assert delay_ps(tree, [1, 0]) == delay_ps(params, [1, 0]) == 700
    assert delay_ps(tree, [0, 2]) == delay_ps(params, [0, 2]) - 300


@pytest.mark.parametrize("leaf", [2, 4])
@pytest.mark.parametrize("cell, factor", [(None, 1), ("fa28", 1.2), ("fa14_last", 0.8), ("fa14_first", 1.2)])
def test_eight_channels_from_outcome_sets_meet_the_exhaustive_answer(leaf, cell, factor):
    print(f"8 channels from {leaf}-channel outcomes, {cell or 'no'} arcs scaled by {factor}", flush=True)
    params = known_params() if cell is None else model_bound.scaled(known_params(), cell, factor)
    worst, sizes = model_outcome.worst_case(params, 8, leaf)
    slowest, delays, vectors = exhaustive_ps(params, 8)
    assert worst.delay == slowest and worst.opened == 0 and worst.unsure == 0
    assert len(sizes) == 3 - model_search.levels_of(leaf)
    for vector, delay in zip(worst.vectors, worst.delays):
        assert delay == slowest and delay_ps(params, vector) == slowest


def test_eight_channels_at_the_typical_arcs():
    print("8 channels from 2-channel outcomes at the committed typical arcs", flush=True)
    params = model.read_params(model.PARAMS)
    worst, _ = model_outcome.worst_case(params, 8, 2)
    assert worst.delay == exhaustive_ps(params, 8)[0]


def test_ties_go_to_the_larger_macv():
    worst, _ = model_outcome.worst_case(known_params(), 8, 2, ties=50)
    macv = worst.vectors.sum(axis=1)
    assert (worst.delays == worst.delay).all()
    assert list(macv) == sorted(macv, reverse=True)


def test_slowest_pair_is_found_in_either_order_of_the_outcomes():
    params = known_params()
    _, _, table = model_bound.picoseconds(params)
    outcomes = model_outcome.combine(model_outcome.leaf_outcomes(params, 2), 2, table)
    reverse = np.arange(len(outcomes.vectors))[::-1]
    backwards = model_outcome.Outcomes(model_outcome.pick(outcomes.nets, reverse), outcomes.vectors[reverse])
    forward = model_outcome.top(outcomes, 3, params)
    backward = model_outcome.top(backwards, 3, params)
    assert forward.delay == backward.delay == exhaustive_ps(params, 8)[0]
    assert forward.delay <= forward.bound


def test_thirty_two_channels_know_their_slowest_class():
    print("32 channels from tree8 outcomes with the round arcs", flush=True)
    params = model_outcome.without_final(known_params())
    worst, sizes = model_outcome.worst_case(params, 32, 8)
    assert len(sizes) == 2 and worst.opened == 0
    assert worst.delay == worst.bound
    assert delay_ps(params, worst.vectors[0]) == worst.delay
    known = [1] * 16 + [0] * 16
    assert delay_ps(params, known) == 2220 - 300
    assert worst.delay >= delay_ps(params, [3] * 32) and worst.delay >= delay_ps(params, known)


def test_short_change_lists_leave_the_pairs_unsure(monkeypatch):
    params = known_params()
    exact = exhaustive_ps(params, 8)[0]
    monkeypatch.setattr(model_bound, "CHANGES", 1)
    worst, _ = model_outcome.worst_case(params, 8, 2)
    assert worst.unsure > 0 and worst.loose.any()
    assert worst.delays[worst.loose].min() > worst.delay and worst.delays.max() >= exact


@pytest.mark.parametrize("channels, leaf", [(8, 8), (8, 16), (12, 2), (8, 3)])
def test_subtrees_that_leave_no_level_fail(channels, leaf):
    with pytest.raises((model_outcome.OutcomeError, model_search.SearchError)):
        model_outcome.worst_case(known_params(), channels, leaf)


def test_missing_arc_fails():
    params = known_params()
    del params["fa14_last_carry_from_pair_ns"]
    with pytest.raises(model_bound.BoundError):
        model_outcome.worst_case(params, 8, 2)


def test_words_of_unequal_width_fail():
    params = known_params()
    _, _, table = model_bound.picoseconds(params)
    nets = model_outcome.leaf_outcomes(params, 2).nets
    with pytest.raises(model_outcome.OutcomeError):
        model_outcome.add(nets, nets[:2], 2, table)


def test_no_outcomes_fail():
    empty = model_outcome.Outcomes([model_bound.quiet(0)] * 3, np.zeros((0, 2), dtype=np.int64))
    with pytest.raises(model_outcome.OutcomeError):
        model_outcome.top(empty, 2, known_params())
