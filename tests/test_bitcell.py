"""Tests of the bitcell margins readout."""

import numpy as np
import pytest

from measure import bitcell
from measure.wave import WaveError

HEADER = " v-sweep           v(xcell.q)        v(xcell.qb)       v(lbl)            v(lblb)           v(vddc)"


def falling(x, threshold, supply, width=0.002):
    """A steep inverter curve that switches at the threshold."""
    return supply * np.clip((threshold + width / 2 - x) / width, 0.0, 1.0)


def sweep_columns(threshold_q, threshold_qb, flip_lblb, flip_lbl, supply=1.0):
    """Columns shaped like the bench's sweep, with curves and flips placed by hand."""
    path = np.round(np.arange(0, 5.0005, 0.001), 6)
    q = np.zeros_like(path)
    qb = np.zeros_like(path)
    lbl = np.full_like(path, supply)
    lblb = np.full_like(path, supply)

    # half-cell curves
    first = path < 1
    q[first] = supply * path[first]
    qb[first] = falling(q[first], threshold_q, supply)
    second = (path >= 1) & (path < 2)
    qb[second] = supply * (path[second] - 1)
    q[second] = falling(qb[second], threshold_qb, supply)

    # lblb down, back up, then lbl down
    down_lblb = (path >= 2) & (path < 3)
    lblb[down_lblb] = supply * (3 - path[down_lblb])
    up_lblb = (path >= 3) & (path < 4)
    lblb[up_lblb] = supply * (path[up_lblb] - 3)
    down_lbl = path >= 4
    lbl[down_lbl] = supply * (5 - path[down_lbl])
    flipped_b = down_lblb & (lblb < flip_lblb)
    q[down_lblb] = np.where(flipped_b[down_lblb], supply, 0.05)
    qb[down_lblb] = np.where(flipped_b[down_lblb], 0.0, supply)
    q[up_lblb] = supply if flipped_b.any() else 0.05
    qb[up_lblb] = 0.0 if flipped_b.any() else supply
    flipped = down_lbl & (lbl < flip_lbl)
    q[down_lbl] = np.where(flipped[down_lbl], 0.0, supply)
    qb[down_lbl] = np.where(flipped[down_lbl], supply, 0.05)
    return path, q, qb, lbl, lblb, np.full_like(path, supply)


def write_sweep(folder, *args, **kwargs):
    columns = np.column_stack(sweep_columns(*args, **kwargs))
    path = folder / "bitcell.dat"
    path.write_text(HEADER + "\n" + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in columns) + "\n")
    return path


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    bitcell.main()
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


def test_snm_of_step_curves_is_the_smaller_square():
    print("checking the butterfly of two step inverters")
    level = np.linspace(0, 1, 1001)
    lobes = bitcell.lobe_squares(level, falling(level, 0.4, 1.0), level, falling(level, 0.5, 1.0))
    assert sorted(lobes) == pytest.approx([0.4, 0.5], abs=0.003)
    assert bitcell.read_snm(level, falling(level, 0.4, 1.0), level, falling(level, 0.5, 1.0)) == pytest.approx(0.4, abs=0.003)
    assert bitcell.read_snm(level, falling(level, 0.5, 1.0), level, falling(level, 0.5, 1.0)) == pytest.approx(0.5, abs=0.003)


def test_snm_picks_the_smaller_lobe_in_both_orders():
    print("checking that either lobe can be the smaller")
    level = np.linspace(0, 1, 1001)
    low_first = bitcell.lobe_squares(level, falling(level, 0.4, 1.0), level, falling(level, 0.5, 1.0))
    low_second = bitcell.lobe_squares(level, falling(level, 0.6, 1.0), level, falling(level, 0.5, 1.0))
    assert np.argmin(low_first) != np.argmin(low_second)
    assert min(low_first) == pytest.approx(0.4, abs=0.003)
    assert min(low_second) == pytest.approx(0.4, abs=0.003)


def test_snm_of_coinciding_lines_is_zero():
    print("checking two inverters that lie on one line")
    level = np.linspace(0, 1.2, 121)
    assert bitcell.read_snm(level, 1.2 - level, level, 1.2 - level) == pytest.approx(0.0, abs=1e-6)


def test_figures_from_a_sweep_file(tmp_path, monkeypatch, capsys):
    print("checking the printed figures of a whole sweep")
    write_sweep(tmp_path, 0.45, 0.55, 0.25, 0.32, supply=1.08)
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["read_snm_mv"] == pytest.approx(450, abs=3)
    assert figures["write_margin_mv"] == pytest.approx(250, abs=2)


def test_write_margin_is_the_smaller_side_in_both_orders(tmp_path):
    print("checking that either write side can be the smaller")
    sides = bitcell.write_margins(bitcell.load_sweep(write_sweep(tmp_path, 0.5, 0.5, 0.25, 0.32)))
    assert sides == pytest.approx((0.25, 0.32), abs=0.002)
    sides = bitcell.write_margins(bitcell.load_sweep(write_sweep(tmp_path, 0.5, 0.5, 0.32, 0.25)))
    assert sides == pytest.approx((0.32, 0.25), abs=0.002)


def test_a_side_that_never_flips_gives_no_margin(tmp_path, monkeypatch, capsys):
    print("checking a cell that the lbl side cannot write")
    write_sweep(tmp_path, 0.5, 0.5, 0.3, -1.0)
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["write_margin_mv"] == 0


def test_missing_or_garbled_input_fails(tmp_path, monkeypatch):
    print("checking missing and garbled sweeps")
    with pytest.raises(WaveError):
        bitcell.load_sweep(tmp_path / "none.dat")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(WaveError):
        bitcell.main()
    path = tmp_path / "bad.dat"
    path.write_text(HEADER + "\n0 0 1 1 1 1\n0.001 0 x 1 1 1\n0.002 0 1 1 1 1\n")
    with pytest.raises(WaveError):
        bitcell.load_sweep(path)
    path.write_text(" v-sweep v(xcell.q) v(lbl)\n0 0 1\n0.001 0 1\n0.002 0 1\n")
    with pytest.raises(WaveError):
        bitcell.load_sweep(path)
    path.write_text(HEADER + "\n0 0 1 1 1 1\n0.001 0 1 1 1\n0.002 0 1 1 1 1\n")
    with pytest.raises(WaveError):
        bitcell.load_sweep(path)


def test_truncated_sweep_fails(tmp_path):
    print("checking a sweep that stops early")
    for stop in (2500, 4700):
        columns = np.column_stack(sweep_columns(0.5, 0.5, 0.3, 0.3))[:stop]
        path = tmp_path / "short.dat"
        path.write_text(HEADER + "\n" + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in columns) + "\n")
        with pytest.raises(WaveError):
            bitcell.margins(bitcell.load_sweep(path))


def test_a_cell_in_the_wrong_state_fails():
    print("checking a write sweep that starts in the written state")
    bitline = np.linspace(1.0, 0.0, 101)
    with pytest.raises(WaveError):
        bitcell.flip_level(bitline, np.zeros(101), np.ones(101))
    with pytest.raises(WaveError):
        bitcell.flip_level(bitline[::-1], np.ones(101), np.zeros(101))
