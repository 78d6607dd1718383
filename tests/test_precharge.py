"""Tests of the precharge margin."""

import numpy as np
import pytest

from measure import precharge

SUPPLY = 1.2
NS = 1e-9
TIME = np.round(np.arange(0, 30.0005, 0.001), 4) * NS
EDGES = [2 * NS, 12 * NS, 22 * NS]


def high_between(rise, fall, width=0.1):
    """A line that rises at rise ns and falls to 0 at fall ns, each ramp width ns long."""
    time = TIME / NS
    up = np.clip((time - rise) / width, 0, 1)
    down = np.clip((time - fall) / width, 0, 1)
    return (up - down) * SUPPLY


def falls_at(fall, width=0.1):
    """A line high from the start that falls through 10% of the supply at fall ns."""
    return high_between(-1, fall - 0.9 * width, width)


def pchb_pulses(falls, width=0.1, length=1.5):
    """pchb high with a low pulse whose fall crosses half the supply at each given time in ns."""
    signal = np.full_like(TIME, SUPPLY)
    for fall in falls:
        signal -= high_between(fall - width / 2, fall - width / 2 + length, width)
    return signal


def replica_falls(falls, width=0.1):
    """The replica rising 3 ns after each given time and falling through 10% at it."""
    signal = np.zeros_like(TIME)
    for fall in falls:
        signal += high_between(fall - 7, fall - 0.9 * width, width)
    return signal


def measure(lines, pchb=None, replica=None, edges=EDGES):
    pchb = pchb_pulses([2.65, 12.65, 22.65]) if pchb is None else pchb
    replica = replica_falls([2.55, 12.55, 22.55]) if replica is None else replica
    print(f"measuring {len(lines)} lines over {len(edges)} cycles")
    return precharge.margins(TIME, lines, pchb, replica, edges, SUPPLY)


def test_known_answer():
    result = measure({"rwl5": falls_at(2.5)})
    assert result["pchb_margin_ps"] == pytest.approx(150, abs=1)
    assert result["replica_lag_ps"] == pytest.approx(50, abs=1)
    assert result["pchb_margin_cycle"] == 0


def test_latest_line_sets_the_margin_in_both_orders():
    early, late = falls_at(2.40), falls_at(2.52)
    for lines in ({"wl3": early, "hwl": late}, {"hwl": late, "wl3": early}):
        result = measure(lines)
        assert result["pchb_margin_ps"] == pytest.approx(130, abs=1)
        assert result["replica_lag_ps"] == pytest.approx(30, abs=1)


def test_worst_cycle_is_taken_in_both_orders():
    first = high_between(-1, 2.41) + high_between(5, 12.51)
    second = high_between(-1, 2.51) + high_between(5, 12.41)
    assert measure({"rwl0": first})["pchb_margin_ps"] == pytest.approx(50, abs=1)
    assert measure({"rwl0": first})["pchb_margin_cycle"] == 1
    assert measure({"rwl0": second})["pchb_margin_ps"] == pytest.approx(50, abs=1)
    assert measure({"rwl0": second})["pchb_margin_cycle"] == 0


def test_replica_ahead_of_the_line_gives_a_negative_lag():
    result = measure({"rwl1": falls_at(2.60)}, replica=replica_falls([2.52, 12.55, 22.55]))
    assert result["replica_lag_ps"] == pytest.approx(-80, abs=1)
    assert result["pchb_margin_ps"] == pytest.approx(50, abs=1)


def test_line_falling_after_pchb_is_negative():
    result = measure({"wl0": falls_at(2.5), "hwl": falls_at(2.85)})
    assert result["pchb_margin_ps"] == pytest.approx(-200, abs=1)


def test_line_that_never_falls_counts_the_whole_cycle():
    result = measure({"wl0": falls_at(2.5), "hwl": np.full_like(TIME, SUPPLY)})
    assert result["pchb_margin_ps"] == pytest.approx(-10000, abs=1)


def test_pchb_that_never_falls_counts_the_whole_cycle():
    pchb = pchb_pulses([2.65, 22.65])
    result = measure({"wl0": high_between(-1, 2.41) + high_between(5, 12.41)}, pchb=pchb)
    assert result["pchb_margin_ps"] == pytest.approx(-10000, abs=1)
    assert result["pchb_margin_cycle"] == 1


def test_replica_that_never_falls_counts_the_whole_cycle():
    result = measure({"wl0": falls_at(2.5)}, replica=np.zeros_like(TIME))
    assert result["replica_lag_ps"] == pytest.approx(-10000, abs=1)


def test_cycles_without_a_falling_line_are_not_timed():
    result = measure({"wl0": high_between(5, 12.41)})
    assert result["pchb_margin_ps"] == pytest.approx(150, abs=1)
    assert result["pchb_margin_cycle"] == 1


def test_no_falling_line_at_all_fails():
    with pytest.raises(precharge.PrechargeError):
        measure({"wl0": np.zeros_like(TIME)})


def test_garbled_input_fails():
    line = falls_at(2.5)
    cases = [
        dict(lines={}),
        dict(lines={"wl0": line[:-1]}),
        dict(lines={"wl0": np.where(TIME > 5 * NS, np.nan, line)}),
        dict(lines={"wl0": line}, pchb=np.ones(3)),
        dict(lines={"wl0": line}, edges=[]),
        dict(lines={"wl0": line}, edges=[12 * NS, 2 * NS]),
        dict(lines={"wl0": line}, edges=[2 * NS, 40 * NS]),
    ]
    for case in cases:
        with pytest.raises(precharge.PrechargeError):
            measure(**case)
    with pytest.raises(precharge.PrechargeError):
        precharge.margins(TIME[::-1], {"wl0": line}, pchb_pulses([2.65]), replica_falls([2.55]), EDGES, SUPPLY)
    with pytest.raises(precharge.PrechargeError):
        precharge.margins(TIME, {"wl0": line}, pchb_pulses([2.65]), replica_falls([2.55]), EDGES, 0.0)


def test_figures_read_the_macro_nets_under_their_prefix():
    print("checking the macro's xdut. nets against the channel's known margin")
    from tests.test_channel_measure import synthesize
    data = synthesize()
    renamed = {}
    for name, values in data.items():
        inner = name[2:-1] if name.startswith("v(") else None
        if inner and (inner.startswith(("wl", "rwl", "hwl", "pchb", "xphase."))):
            renamed[f"v(xdut.{inner})"] = values
        else:
            renamed[name] = values
    found, notes = precharge.figures(renamed, "xdut.")
    assert found["pchb_margin_ps"] == pytest.approx(150, abs=2)
    with pytest.raises(precharge.PrechargeError, match="xdut.hwl"):
        precharge.figures(data, "xdut.")
