"""Tests of the macro bench readout."""

import numpy as np
import pytest

from measure import macro
from measure.pattern import Cycle

SUPPLY = 1.2
WEIGHTS = [0b11, 0b01]
NS = 1e-9


def ramp(time, start, level_from, level_to, width=0.1):
    """A straight edge between two levels, starting at start (ns)."""
    share = np.clip((time - start) / width, 0, 1)
    return level_from + (level_to - level_from) * share


def synthesize(cycles, settle=None, fall=None, hold=None, wrong=None, fall_b=None, weights=WEIGHTS):
    """Waveforms of an ideal macro run with chosen timings (ns after each edge).

    A 2-bit compute draws 50 uA more from vddc, and its LBLB falls at fall_b where w1 is 1.
    """
    fall_b = fall_b or {}
    settle = settle or {}
    fall = fall or {}
    hold = hold or {}
    stop = 2 + 10 * len(cycles) + 20
    time = np.round(np.arange(0, stop + 0.005, 0.01), 3)
    data = {"time": time * NS, "v(vdd)": np.full_like(time, SUPPLY)}
    clock = np.zeros_like(time)
    for index in range(len(cycles)):
        edge = 2 + 10 * index
        clock += ramp(time, edge - 0.05, 0, SUPPLY) - ramp(time, edge + 4.95, 0, SUPPLY)
    data["v(clk)"] = clock
    macv = np.zeros((7, len(time)))
    lbl = np.full((2, len(time)), SUPPLY)
    lblb = np.full((2, len(time)), SUPPLY)
    extra = np.zeros_like(time)
    q = np.zeros((2, len(time)))
    for index, cycle in enumerate(cycles):
        edge = 2 + 10 * index
        inside = (time >= edge) & (time < edge + 10)
        if cycle.mode == "compute":
            value = cycle.expected_macv(weights) ^ (1 if wrong == index else 0)
            start = edge + settle.get(index, 4.0)
            end = edge + 10 + hold.get(index, 0.6)
            for bit in range(7):
                if (value >> bit) & 1:
                    macv[bit] += ramp(time, start, 0, SUPPLY) - ramp(time, end, 0, SUPPLY)
            for channel in range(2):
                w0, w1 = cycle.weight_bits(weights, channel)
                if w0:
                    lbl[channel][inside] = ramp(time[inside], edge + fall.get(index, 2.0), SUPPLY, 0)
                if w1:
                    lblb[channel][inside] = ramp(time[inside], edge + fall_b.get(index, 2.0), SUPPLY, 0)
            if cycle.two_bit:
                extra[inside & (time > edge + 0.01)] = 50e-6
        if cycle.mode == "write":
            for channel in range(2):
                if (cycle.data >> channel) & 1:
                    lbl[channel][inside] = ramp(time[inside], edge + 2.0, SUPPLY, 0.0)
        if cycle.mode == "read":
            for channel in range(2):
                level = SUPPLY if (weights[cycle.row] >> channel) & 1 else 0.0
                q[channel][time >= edge + 3] = level
    for bit in range(7):
        data[f"v(macv{bit})"] = macv[bit]
    for channel in range(2):
        data[f"v(q{channel})"] = q[channel]
        data[f"v(xdut.xch{channel}.lbl)"] = lbl[channel]
        data[f"v(xdut.xch{channel}.lblb)"] = lblb[channel]
    busy = time < 2 + 10 * len(cycles)
    data["i(vvdd)"] = np.where(busy, -100e-6, -0.5e-6)
    data["i(vvddc)"] = -1e-6 - extra
    data["i(vbench)"] = np.where(busy, -20e-6, 0.0)
    return data


CYCLES = [
    Cycle("idle"),
    Cycle("write", 0, 0b11),
    Cycle("compute", 0, 0, (3, 3)),
    Cycle("compute", 1, 0, (2, 3)),
    Cycle("read", 1),
    Cycle("idle"),
]


def run(data, cycles=CYCLES):
    figures, missing = macro.analyse(data, cycles, WEIGHTS, channels=2, standby_ns=20)
    return figures, missing


def test_clean_run_has_known_figures():
    figures, missing = run(synthesize(CYCLES))
    assert missing == []
    assert figures["wrong_macv"] == 0
    assert figures["wrong_reads"] == 0
    assert figures["all_threes_macv"] == 6
    assert figures["energy_pj"] == pytest.approx(1.2 * 101e-6 * 10e-9 / 1e-12, rel=1e-3)
    assert figures["energy_vdd_pj"] == pytest.approx(1.2 * 100e-6 * 10e-9 / 1e-12, rel=1e-3)
    assert figures["pin_drive_pj"] == pytest.approx(1.2 * 20e-6 * 10e-9 / 1e-12, rel=1e-3)
    assert figures["standby_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["standby_vdd_ua"] == pytest.approx(0.5, rel=1e-3)
    assert figures["standby_total_ua"] == pytest.approx(1.5, rel=1e-3)


CYCLES_2B = [
    Cycle("idle"),
    Cycle("compute", 0, 0, (3, 3)),
    Cycle("compute", 1, 0, (3, 3), True),
    Cycle("compute", 0, 0, (2, 1), True),
    Cycle("idle"),
]
WEIGHTS_2B = [0b11, 0b00]


def test_2bit_computes_have_their_own_energy_and_all_threes():
    data = synthesize(CYCLES_2B, weights=WEIGHTS_2B)
    figures, missing = macro.analyse(data, CYCLES_2B, WEIGHTS_2B, channels=2, standby_ns=20)
    assert missing == []
    assert figures["wrong_macv"] == 0
    assert figures["all_threes_macv"] == 6
    assert figures["all_threes_2b_macv"] == 18
    assert figures["energy_1b_pj"] == pytest.approx(1.2 * 101e-6 * 10e-9 / 1e-12, rel=1e-3)
    assert figures["energy_2b_pj"] == pytest.approx(1.2 * 151e-6 * 10e-9 / 1e-12, rel=1e-2)
    assert figures["energy_vdd_pj"] == pytest.approx(1.2 * 100e-6 * 10e-9 / 1e-12, rel=1e-3)


def test_energy_is_the_mean_over_every_compute_of_both_modes():
    print("one 1-bit compute at 101 uA and two 2-bit computes at 151 uA")
    data = synthesize(CYCLES_2B, weights=WEIGHTS_2B)
    figures, _ = macro.analyse(data, CYCLES_2B, WEIGHTS_2B, channels=2, standby_ns=20)
    # the mean over the three cycles, not the mean of the two modes' means (126 uA)
    assert figures["energy_pj"] == pytest.approx(1.2 * (101e-6 + 2 * 151e-6) / 3 * 10e-9 / 1e-12, rel=1e-2)
    assert figures["energy_1b_pj"] == pytest.approx(1.2 * 101e-6 * 10e-9 / 1e-12, rel=1e-3)
    assert figures["energy_pj"] > figures["energy_1b_pj"] * 1.2
    assert figures["energy_vdd_pj"] == pytest.approx(1.2 * 100e-6 * 10e-9 / 1e-12, rel=1e-3)

    # the same computes in the other order
    cycles = [CYCLES_2B[0], CYCLES_2B[2], CYCLES_2B[1], CYCLES_2B[3], CYCLES_2B[4]]
    data = synthesize(cycles, weights=WEIGHTS_2B)
    figures, _ = macro.analyse(data, cycles, WEIGHTS_2B, channels=2, standby_ns=20)
    assert figures["energy_pj"] == pytest.approx(1.2 * (101e-6 + 2 * 151e-6) / 3 * 10e-9 / 1e-12, rel=1e-2)
    assert figures["energy_1b_pj"] == pytest.approx(1.2 * 101e-6 * 10e-9 / 1e-12, rel=1e-3)


def test_late_lblb_sets_the_2bit_delay():
    data = synthesize(CYCLES_2B, settle={2: 5.0}, fall={2: 1.0}, fall_b={2: 3.0}, weights=WEIGHTS_2B)
    figures, missing = macro.analyse(data, CYCLES_2B, WEIGHTS_2B, channels=2, standby_ns=20)
    assert missing == []
    assert figures["lbl_valid_ns"] == pytest.approx(3.05, abs=0.02)
    assert figures["lbl_to_macv_ns"] == pytest.approx(2.0, abs=0.02)


def test_2bit_sum_that_drops_t1_is_wrong():
    data = synthesize(CYCLES_2B, weights=WEIGHTS_2B)
    for bit in range(1, 7):
        data[f"v(macv{bit})"][(data["time"] > 22e-9) & (data["time"] < 32e-9)] = 0.0
    data["v(macv1)"][(data["time"] > 26e-9) & (data["time"] < 32e-9)] = SUPPLY
    figures, _ = macro.analyse(data, CYCLES_2B, WEIGHTS_2B, channels=2, standby_ns=20)
    assert figures["wrong_macv"] == 1


def test_delay_runs_from_last_bitline_to_last_bit():
    figures, _ = run(synthesize(CYCLES, settle={2: 4.0, 3: 4.0}, fall={2: 2.0, 3: 2.0}))
    # crossings at half swing: bitline 2.05 ns, sum 4.05 ns after the edge
    assert figures["lbl_to_macv_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["lbl_valid_ns"] == pytest.approx(2.05, abs=0.02)


@pytest.mark.parametrize("slow", [2, 3])
def test_worst_delay_and_hold_in_either_cycle(slow):
    fast = 5 - slow
    data = synthesize(CYCLES, settle={slow: 6.0, fast: 3.0}, hold={slow: 0.9, fast: 0.4})
    figures, _ = run(data)
    assert figures["lbl_to_macv_ns"] == pytest.approx(4.0, abs=0.02)
    assert figures["macv_hold_ns"] == pytest.approx(0.45, abs=0.02)


def test_wrong_sum_is_counted():
    figures, _ = run(synthesize(CYCLES, wrong=3))
    assert figures["wrong_macv"] == 1


def test_wrong_read_bits_are_counted():
    data = synthesize(CYCLES)
    data["v(q0)"] = np.zeros_like(data["v(q0)"])
    figures, _ = run(data)
    # the read row's weight on channel 0 is 1, and it is read at two edges
    assert figures["wrong_reads"] == 2


def test_sum_settling_after_the_setup_point_is_timed_and_wrong():
    print("a sum that rises 9.8 ns after the edge")
    figures, missing = run(synthesize(CYCLES, settle={2: 9.8}))
    # the bit crosses half the supply at 9.85 ns and the bitline at 2.05 ns
    assert figures["lbl_to_macv_ns"] == pytest.approx(7.8, abs=0.02)
    assert figures["wrong_macv"] == 1
    assert figures["macv_hold_ns"] == pytest.approx(-0.15, abs=0.02)
    assert missing == []


@pytest.mark.parametrize("case", ["late", "wrong"])
def test_sum_wrong_at_the_capture_edge_takes_the_slot(case):
    print(f"a sum that is {case} at the capture edge")
    data = synthesize(CYCLES, settle={3: 10.3}) if case == "late" else synthesize(CYCLES, wrong=3)
    figures, missing = run(data)
    assert figures["lbl_to_macv_ns"] == pytest.approx(10.0, abs=0.01)
    assert figures["wrong_macv"] == 1
    assert any("capture edge of cycle 3" in problem for problem in missing)


def test_late_change_inside_the_setup_window_makes_the_hold_negative():
    print("a glitch on macv6 0.2 ns before the capture edge")
    data = synthesize(CYCLES)
    edge = 2 + 10 * 2
    data["v(macv6)"] = data["v(macv6)"] + ramp(data["time"] / NS, edge + 9.75, 0, SUPPLY) \
        - ramp(data["time"] / NS, edge + 9.85, 0, SUPPLY)
    figures, _ = run(data)
    assert figures["macv_hold_ns"] == pytest.approx(-0.2, abs=0.02)
    assert figures["wrong_macv"] == 0
    assert figures["lbl_to_macv_ns"] == pytest.approx(9.9 - 2.05, abs=0.02)


@pytest.mark.parametrize("channel", [0, 1])
def test_bitline_that_never_falls_takes_the_whole_cycle(channel):
    print(f"LBL of channel {channel} stalled at 0.62 V in cycle 2")
    data = synthesize(CYCLES)
    edge = 2 + 10 * 2
    time = data["time"] / NS
    inside = (time >= edge) & (time < edge + 10)
    data[f"v(xdut.xch{channel}.lbl)"][inside] = ramp(time[inside], edge + 2.0, SUPPLY, 0.62)
    figures, missing = run(data)
    assert figures["lbl_valid_ns"] == pytest.approx(10.0, abs=0.01)
    assert figures["lbl_to_macv_ns"] == pytest.approx(10.0, abs=0.01)
    assert figures["wrong_macv"] == 0
    assert any(f"LBL of channel {channel} never fell in cycle 2" in problem for problem in missing)


def test_lblb_that_never_falls_takes_the_whole_cycle():
    data = synthesize(CYCLES_2B, weights=WEIGHTS_2B)
    data["v(xdut.xch0.lblb)"] = np.full_like(data["time"], SUPPLY)
    figures, missing = macro.analyse(data, CYCLES_2B, WEIGHTS_2B, channels=2, standby_ns=20)
    assert figures["lbl_valid_ns"] == pytest.approx(10.0, abs=0.01)
    assert any("LBLB of channel 0" in problem for problem in missing)


def test_run_without_standby_window_prints_no_standby_figure():
    print("a run that stops 1 ns after the last cycle")
    data = synthesize(CYCLES)
    keep = data["time"] < (2 + 10 * len(CYCLES) + 1) * NS
    data = {name: values[keep] for name, values in data.items()}
    figures, missing = macro.analyse(data, CYCLES, WEIGHTS, channels=2, standby_ns=0)
    assert missing == []
    assert figures["wrong_reads"] == 0
    assert not any(name.startswith("standby") for name in figures)
    with pytest.raises(macro.MacroError):
        macro.analyse(data, CYCLES, WEIGHTS, channels=2, standby_ns=20)
    cut = data["time"] < (2 + 10 * len(CYCLES) - 1) * NS
    with pytest.raises(macro.MacroError):
        macro.analyse({name: values[cut] for name, values in data.items()}, CYCLES, WEIGHTS, channels=2, standby_ns=0)


def test_missing_or_garbled_input_fails():
    data = synthesize(CYCLES)
    del data["v(clk)"]
    with pytest.raises(macro.MacroError):
        run(data)
    with pytest.raises(macro.MacroError):
        run(synthesize(CYCLES), CYCLES[:-1])
    short = synthesize(CYCLES)
    keep = short["time"] < 75 * NS
    with pytest.raises(macro.MacroError):
        run({name: values[keep] for name, values in short.items()})


@pytest.mark.parametrize("column", ["i(vvdd)", "i(vvddc)"])
def test_falling_standby_current_withholds_every_standby_figure(column):
    data = synthesize(CYCLES)
    stopped = data["time"] > (2 + 10 * len(CYCLES)) * NS
    data[column] = np.where(stopped, -2e-6 * np.exp(-(data["time"] - data["time"][stopped][0]) / 20e-9),
                            data[column])
    figures, missing = run(data)
    assert any(column in problem for problem in missing)
    assert "standby_ua" not in figures and "standby_total_ua" not in figures
    assert figures["wrong_macv"] == 0


def test_back_to_back_reads_are_each_checked():
    cycles = CYCLES[:-1] + [Cycle("read", 0), Cycle("read", 1), Cycle("idle")]
    figures, _ = run(synthesize(cycles), cycles)
    assert figures["wrong_reads"] == 0
    data = synthesize(cycles)
    data["v(q0)"][data["time"] > (2 + 10 * 6 + 3) * NS] = 0.0
    figures, _ = run(data, cycles)
    # row 1 holds 1 on channel 0, and the forced 0 shows at its read and at the idle edge after it
    assert figures["wrong_reads"] == 2
