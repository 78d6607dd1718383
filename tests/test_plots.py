"""Tests of the datasheet plots."""

import numpy as np
import pytest

from measure import plots, wave
from measure.pattern import Cycle

SUPPLY = 1.2
NS = 1e-9


def clocked(currents):
    """Two or more 10 ns cycles with a constant vddc current in each (A, drawn as negative)."""
    time = np.round(np.arange(0, 2 + 10 * len(currents) + 0.005, 0.01), 3)
    clock = np.zeros_like(time)
    vddc = np.zeros_like(time)
    for index, current in enumerate(currents):
        edge = 2 + 10 * index
        clock += np.clip((time - edge + 0.05) / 0.1, 0, 1) - np.clip((time - edge - 4.95) / 0.1, 0, 1)
        vddc[(time >= edge) & (time < edge + 10)] = -current
    return {"time": time * NS, "v(clk)": clock * SUPPLY, "v(vdd)": np.full_like(time, SUPPLY),
            "i(vvdd)": np.zeros_like(time), "i(vvddc)": vddc}


def test_energy_of_each_cycle():
    cycles = [Cycle("write", 0, 1), Cycle("compute", 0, inputs=[3] * 8)]
    energies = plots.cycle_energies(clocked([100e-6, 200e-6]), cycles)
    assert [mode for mode, _ in energies] == ["write", "compute"]
    assert energies[0][1] == pytest.approx(100e-6 * SUPPLY * 10 * NS, rel=0.02)
    assert energies[1][1] == pytest.approx(200e-6 * SUPPLY * 10 * NS, rel=0.02)


def test_2bit_computes_are_named_apart():
    cycles = [Cycle("compute", 0, inputs=[3] * 8), Cycle("compute", 0, inputs=[3] * 8, wb2=True)]
    energies = plots.cycle_energies(clocked([100e-6, 200e-6]), cycles)
    assert [mode for mode, _ in energies] == ["compute", "2-bit compute"]
    assert set(mode for mode, _ in energies) <= set(plots.MODE_COLOURS)


def test_energy_keeps_the_order_of_the_cycles():
    cycles = [Cycle("idle"), Cycle("read", 0)]
    low, high = plots.cycle_energies(clocked([300e-6, 50e-6]), cycles)
    assert low[1] > 5 * high[1]


def test_energy_refuses_a_missing_current():
    data = clocked([1e-4, 1e-4])
    del data["i(vvddc)"]
    with pytest.raises(wave.WaveError):
        plots.cycle_energies(data, [Cycle("idle"), Cycle("idle")])


def test_energy_refuses_a_wrong_cycle_count():
    with pytest.raises(wave.WaveError):
        plots.cycle_energies(clocked([1e-4, 1e-4]), [Cycle("idle")])
