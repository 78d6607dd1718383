"""Tests of the channel bench readout."""

import numpy as np
import pytest

from measure import channel, macro, pattern, precharge

SUPPLY = 1.2
NS = 1e-9


def ramp(time, start, width=0.1):
    return np.clip((time - start) / width, 0, 1) * SUPPLY


def synthesize(fall=2.0, wrong_cycle=None, late_cycle=None, fall_b=None, line_down=0.5, precharge=0.65):
    """An ideal channel run of the bench's own sequence, bitlines falling at fall ns after each edge.

    LBLB falls at fall_b ns (fall when not given) in the 2-bit computes whose w1 is 1. The Out0
    products are macv0 and macv1, the Out1 products macw0 and macw1. The lines of each cycle rise
    2 ns after its edge and fall through 10% line_down ns after the next one, pchb falls through
    half the supply precharge ns after every edge, and the replica through 10% 0.55 ns after it.
    """
    fall_b = fall if fall_b is None else fall_b
    cycles = pattern.channel_sequence()
    weights = pattern.CHANNEL_WEIGHTS
    stop = 2 + 10 * len(cycles) + 21
    time = np.round(np.arange(0, stop + 0.005, 0.01), 3)
    data = {"time": time * NS, "v(vdd)": np.full_like(time, SUPPLY)}
    clock = np.zeros_like(time)
    products = np.zeros((4, len(time)))
    bitline = np.full_like(time, SUPPLY)
    bitline_b = np.full_like(time, SUPPLY)
    q = np.zeros_like(time)
    lines = {f"v({name}{row})": np.zeros_like(time) for name in ("wl", "rwl") for row in range(16)}
    lines["v(hwl)"] = np.zeros_like(time)
    pchb = np.full_like(time, SUPPLY)
    replica = np.zeros_like(time)
    for index, cycle in enumerate(cycles):
        edge = 2 + 10 * index
        clock += ramp(time, edge - 0.05) - ramp(time, edge + 4.95)
        pchb -= ramp(time, edge + precharge - 0.05) - ramp(time, edge + precharge + 1.2)
        replica += ramp(time, edge + 2) - ramp(time, edge + 10.46)
        if cycle.mode == "idle":
            raised = []
        elif cycle.mode == "compute":
            raised = ["rwl", "wl"] if cycle.two_bit else ["rwl"]
        else:
            raised = ["wl", "hwl"]
        rows = {"rwl": cycle.row & ~1, "wl": cycle.row | 1} if cycle.two_bit else {"rwl": cycle.row, "wl": cycle.row}
        for name in raised:
            key = "v(hwl)" if name == "hwl" else f"v({name}{rows[name]})"
            lines[key] += ramp(time, edge + 2) - ramp(time, edge + 10 + line_down - 0.09)
        inside = (time >= edge) & (time < edge + 10)
        if cycle.mode == "compute":
            w0, w1 = cycle.weight_bits(weights)
            x = cycle.inputs[0]
            low, high = x * w0, x * w1
            if index == wrong_cycle:
                low ^= 1
            settle = 9.8 if index == late_cycle else max(fall, fall_b) + 1.0
            for bit, value in enumerate((low & 1, low >> 1, high & 1, high >> 1)):
                if value:
                    products[bit] += ramp(time, edge + settle) - ramp(time, edge + 10.6)
            if w0:
                bitline[inside] = SUPPLY - ramp(time[inside], edge + fall)
            if w1:
                bitline_b[inside] = SUPPLY - ramp(time[inside], edge + fall_b)
        if cycle.mode == "read":
            q[time >= edge + 3] = SUPPLY * weights[cycle.row]
    data["v(clk)"] = clock
    data["v(macv0)"], data["v(macv1)"], data["v(macw0)"], data["v(macw1)"] = products
    data["v(q0)"] = q
    data["v(xch.lbl)"] = bitline
    data["v(xch.lblb)"] = bitline_b
    data["i(vvdd)"] = np.full_like(time, -50e-6)
    data["i(vvddc)"] = np.full_like(time, -1e-6)
    data.update(lines)
    data["v(pchb)"] = pchb
    data["v(xphase.rep)"] = replica
    return data


def test_clean_channel_has_no_wrong_product_and_known_bitline_time():
    result, missing = channel.figures(synthesize(fall=2.0))
    assert missing == []
    assert result["wrong_products"] == 0
    assert result["lbl_valid_ns"] == pytest.approx(2.05, abs=0.02)
    assert result["pchb_margin_ps"] == pytest.approx(150, abs=2)
    assert result["replica_lag_ps"] == pytest.approx(50, abs=2)


def test_late_line_shrinks_the_pchb_margin():
    result, _ = channel.figures(synthesize(line_down=0.6))
    assert result["pchb_margin_ps"] == pytest.approx(50, abs=2)
    assert result["replica_lag_ps"] == pytest.approx(-50, abs=2)
    result, _ = channel.figures(synthesize(line_down=0.75))
    assert result["pchb_margin_ps"] == pytest.approx(-100, abs=2)


def test_late_hwl_of_one_read_is_found():
    data = synthesize()
    reads = [index for index, cycle in enumerate(pattern.channel_sequence()) if cycle.mode == "read"]
    late = 2 + 10 * (reads[0] + 1)
    hwl = data["v(hwl)"]
    stretch = (data["time"] >= (late + 0.4) * NS) & (data["time"] < (late + 0.7) * NS)
    hwl[stretch] = SUPPLY
    result, _ = channel.figures(data)
    assert result["pchb_margin_ps"] < 0


def test_pchb_that_stays_high_in_one_cycle_fails_the_margin():
    data = synthesize()
    inside = (data["time"] > 52 * NS) & (data["time"] < 62 * NS)
    data["v(pchb)"][inside] = SUPPLY
    result, _ = channel.figures(data)
    assert result["pchb_margin_ps"] == pytest.approx(-10000, abs=2)


def test_missing_line_fails():
    data = synthesize()
    del data["v(hwl)"]
    with pytest.raises(precharge.PrechargeError, match="v\\(hwl\\)"):
        channel.figures(data)


def test_slower_bitline_is_reported():
    result, _ = channel.figures(synthesize(fall=2.6))
    assert result["lbl_valid_ns"] == pytest.approx(2.65, abs=0.02)


def test_slower_lblb_of_a_2bit_compute_is_reported():
    result, missing = channel.figures(synthesize(fall=2.0, fall_b=2.7))
    assert missing == []
    assert result["wrong_products"] == 0
    assert result["lbl_valid_ns"] == pytest.approx(2.75, abs=0.02)


def test_out1_products_count_twice():
    data = synthesize()
    data["v(macw1)"] = np.zeros_like(data["v(macw1)"])
    result, _ = channel.figures(data)
    two_bit = [cycle for cycle in pattern.channel_sequence() if cycle.two_bit
               and (cycle.inputs[0] * cycle.weight_bits(pattern.CHANNEL_WEIGHTS)[1]) >> 1]
    assert result["wrong_products"] == len(two_bit) > 0


def test_lblb_that_never_falls_is_noted():
    data = synthesize()
    data["v(xch.lblb)"] = np.full_like(data["v(xch.lblb)"], SUPPLY)
    _, missing = channel.figures(data)
    assert any("LBLB of channel 0 never fell" in note for note in missing)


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
