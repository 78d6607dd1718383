"""Tests of the class bound of the model's delay."""

import numpy as np
import pytest

from measure import model, model_bound


def known_params():
    return model.read_params(model.KNOWN_PARAMS)


def pairs(text):
    """Out0 and Out1 arrays of one vector written as the testbench reads it."""
    words = text.split(":") + ["0" * len(text.split(":")[0])]
    return np.array([[int(digit) for digit in words[0]]]), np.array([[int(digit) for digit in words[1]]])


def test_levels_alternate_from_the_first_14t_level():
    print("checking the arc class of each level", flush=True)
    assert [model_bound.level_class(level) for level in range(1, 6)] == [0, 1, 2, 1, 2]
    assert model_bound.tree_classes(8) == [0] * 8 + [1] * 6 + [2] * 4
    classes = model_bound.tree_classes(32)
    assert [classes.count(cell) for cell in range(3)] == [32, 24 + 10, 16 + 6]
    assert classes[32 + 24:32 + 24 + 16] == [2] * 16 and classes[-16:-6] == [1] * 10
    with pytest.raises(model_bound.BoundError):
        model_bound.level_class(0)


@pytest.mark.parametrize("digits, expected", [
    ("10", 0.70), ("01", 0.70), ("11", 0.70), ("13", 0.95), ("31", 0.95), ("33", 1.00),
    ("10:01", 1.00), ("20:01", 1.30), ("33:33", 1.30), ("00", 0.0), ("00:00", 0.0),
])
def test_bound_meets_the_two_channel_known_answers(digits, expected):
    first, second = pairs(digits)
    assert model_bound.class_bound(first, second, known_params(), channels=2)[0] == pytest.approx(expected, abs=1e-9)


def test_bound_pins_the_level_of_each_adder():
    params = known_params()
    first = np.array([[1, 1, 1, 1, 0, 0, 0, 0]])
    assert model_bound.class_bound(first, np.zeros_like(first), params)[0] == pytest.approx(1.52, abs=1e-9)
    wide = np.array([[1] * 16 + [0] * 16])
    assert model_bound.class_bound(wide, np.zeros_like(wide), params, channels=32)[0] == pytest.approx(2.22, abs=1e-9)


def test_short_lists_fall_back_to_a_bound_above_the_exact_delay(monkeypatch):
    params = known_params()
    first = np.array([[3, 3, 1, 3, 2, 3, 3, 1], [0, 1, 0, 3, 3, 3, 3, 3]])
    second = np.array([[3, 3, 1, 3, 2, 3, 3, 0], [0, 0, 0, 3, 0, 0, 0, 0]])
    exact = model_bound.class_bound(first, second, params)
    monkeypatch.setattr(model_bound, "CHANGES", 1)
    table = model_bound.tree_table(params)
    assert any(net.loose.any() for net in table)
    loose = model_bound.class_bound(first, second, params, table=table)
    assert (loose >= exact - 1e-9).all() and (loose > exact + 1e-9).any()


def test_arrival_bound_takes_the_arcs_that_can_happen():
    arcs = [500, 150, 450, 50, 200, 350]
    never = np.array([model_bound.NEVER])
    total, carry = model_bound.arrival_bound(np.array([100]), never, never, arcs)
    assert (total[0], carry[0]) == (600, 550)
    total, carry = model_bound.arrival_bound(np.array([100]), np.array([100]), never, arcs)
    assert (total[0], carry[0]) == (600, 550)
    total, carry = model_bound.arrival_bound(never, never, np.array([300]), arcs)
    assert (total[0], carry[0]) == (650, 500)
    total, _ = model_bound.arrival_bound(never, never, np.array([300]), [500, 400, 450, 50, 200, 350])
    assert total[0] == 700
    total, carry = model_bound.arrival_bound(never, never, never, arcs)
    assert total[0] == carry[0] == model_bound.NEVER


def single(times):
    """A net of one vector that toggles at the listed times in ps."""
    events = np.full((1, model_bound.CHANGES), model_bound.NONE)
    events[0, :len(times)] = times
    return model_bound.Net(events, np.zeros(1, dtype=bool), np.array([max(times, default=model_bound.NEVER)]))


@pytest.mark.parametrize("carry_ps, falls", [(900, True), (300, False)])
def test_a_sum_that_the_carry_pulls_low_takes_the_falling_arc(carry_ps, falls):
    print("stepping one full adder through a data rise and a late carry", flush=True)
    arcs = [500, 150, 450, 50, 200, 350]
    total, carry = model_bound.full_adder(single([100]), single([]), single([carry_ps]), arcs)
    if falls:
        # the sum rose at 600 on its data and falls 350 after the carry
        assert list(total.events[0, :2]) == [600, 1250]
    else:
        # the carry came while the data arc was in flight, so the sum never rises
        assert total.events[0, 0] == model_bound.NONE and total.latest[0] == model_bound.NEVER
    assert carry.events[0, 0] == max(carry_ps + 200, 550)


def test_delays_land_in_whole_picoseconds():
    hfmc, buffer, table = model_bound.picoseconds(known_params())
    assert (hfmc, buffer) == (100, 100)
    assert table.shape == (4, 6) and table[1, 3] == 400 and table[2, 3] == 20
    # the 14T classes fall on their own arc, the 28T classes on their rising one
    assert list(table[:, 5]) == [350, 250, 200, 200] and list(table[:, 1]) == [150, 250, 30, 200]
    params = dict(known_params(), hfmc_ns=0.1234)
    assert model_bound.picoseconds(params)[0] == 123


@pytest.mark.parametrize("name, value", [("hfmc_ns", None), ("fa28_sum_from_data_ns", -0.1), ("buffer_ns", float("nan"))])
def test_missing_or_bad_delay_fails(name, value):
    params = known_params()
    if value is None:
        del params[name]
    else:
        params[name] = value
    with pytest.raises(model_bound.BoundError):
        model_bound.picoseconds(params)


def test_scaling_touches_one_class():
    params = known_params()
    changed = model_bound.scaled(params, "fa28", 1.2)
    assert changed["fa28_carry_from_pair_ns"] == pytest.approx(0.48)
    assert changed["fa28_sum_from_carry_ns"] == pytest.approx(0.3)
    assert "fa28_sum_fall_from_carry_ns" not in changed
    assert model_bound.scaled(params, "fa14_last", 2)["fa14_last_sum_fall_from_carry_ns"] == pytest.approx(0.4)
    assert changed["fa14_last_carry_from_pair_ns"] == params["fa14_last_carry_from_pair_ns"]
    assert params["fa28_carry_from_pair_ns"] == 0.4
    with pytest.raises(model_bound.BoundError):
        model_bound.scaled(params, "fa99", 1.2)
    with pytest.raises(model_bound.BoundError):
        model_bound.scaled(params, "fa28", 0)


@pytest.mark.parametrize("order", [1, -1])
def test_ranking_waits_for_every_bound_that_reaches_the_best(order):
    bounds = np.array([2.0, 2.5, 1.0, 2.4])[::order]
    timed = np.array([False, False, False, True])[::order]
    waiting = model_bound.ranked(bounds, timed, 2.0)
    assert list(bounds[waiting]) == [2.5, 2.0]
    assert model_bound.untimed(bounds, timed, 2.0) == 1
    assert model_bound.untimed(bounds, timed, 2.5) == 0


def test_products_out_of_range_fail():
    with pytest.raises(ValueError):
        model_bound.class_bound(np.array([[4, 0]]), np.array([[0, 0]]), known_params(), channels=2)
