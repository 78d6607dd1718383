"""Tests of the channel bench readout."""

import numpy as np
import pytest

from measure import channel, macro, pattern

SUPPLY = 1.2
NS = 1e-9


def ramp(time, start, width=0.1):
    return np.clip((time - start) / width, 0, 1) * SUPPLY


def synthesize(fall=2.0, wrong_cycle=None, late_cycle=None):
    """An ideal channel run of the bench's own sequence, bitlines falling at fall ns after each edge."""
    cycles = pattern.channel_sequence()
    weights = pattern.CHANNEL_WEIGHTS
    stop = 2 + 10 * len(cycles) + 21
    time = np.round(np.arange(0, stop + 0.005, 0.01), 3)
    data = {"time": time * NS, "v(vdd)": np.full_like(time, SUPPLY)}
    clock = np.zeros_like(time)
    products = np.zeros((2, len(time)))
    bitline = np.full_like(time, SUPPLY)
    q = np.zeros_like(time)
    for index, cycle in enumerate(cycles):
        edge = 2 + 10 * index
        clock += ramp(time, edge - 0.05) - ramp(time, edge + 4.95)
        inside = (time >= edge) & (time < edge + 10)
        if cycle.mode == "compute":
            value = cycle.expected_macv(weights) ^ (1 if index == wrong_cycle else 0)
            settle = 9.8 if index == late_cycle else fall + 1.0
            for bit in range(2):
                if (value >> bit) & 1:
                    products[bit] += ramp(time, edge + settle) - ramp(time, edge + 10.6)
            if weights[cycle.row]:
                bitline[inside] = SUPPLY - ramp(time[inside], edge + fall)
        if cycle.mode == "read":
            q[time >= edge + 3] = SUPPLY * weights[cycle.row]
    data["v(clk)"] = clock
    data["v(macv0)"], data["v(macv1)"] = products
    data["v(q0)"] = q
    data["v(xch.lbl)"] = bitline
    data["i(vvdd)"] = np.full_like(time, -50e-6)
    data["i(vvddc)"] = np.full_like(time, -1e-6)
    return data


def test_clean_channel_has_no_wrong_product_and_known_bitline_time():
    result, missing = channel.figures(synthesize(fall=2.0))
    assert missing == []
    assert result["wrong_products"] == 0
    assert result["lbl_valid_ns"] == pytest.approx(2.05, abs=0.02)


def test_slower_bitline_is_reported():
    result, _ = channel.figures(synthesize(fall=2.6))
    assert result["lbl_valid_ns"] == pytest.approx(2.65, abs=0.02)


def test_wrong_and_late_products_are_counted():
    computes = [index for index, cycle in enumerate(pattern.channel_sequence()) if cycle.mode == "compute"]
    result, _ = channel.figures(synthesize(wrong_cycle=computes[0]))
    assert result["wrong_products"] == 1
    result, _ = channel.figures(synthesize(late_cycle=computes[2]))
    assert result["wrong_products"] == 1


def test_wrong_read_is_counted_at_both_edges():
    data = synthesize()
    data["v(q0)"] = np.zeros_like(data["v(q0)"])
    result, _ = channel.figures(data)
    assert result["wrong_products"] == 2


def test_missing_bitline_fails():
    data = synthesize()
    del data["v(xch.lbl)"]
    with pytest.raises(macro.MacroError):
        channel.figures(data)
