"""Tests of the keeper share measurement"""

import numpy as np
import pytest

from measure import keeper
from measure.wave import WaveError
from tests.helpers import run_post, write_table

CELLS = tuple(f"v(xch.xd{pair}.x{half}.q)" for pair in range(8) for half in range(2))
NAMES = ("v-sweep", "v(xch.lbl)", "i(vmeter)", "v(rwl)", "v(xch.lblb)", "i(vmeterb)", "v(wl1)", "v(vddc)") + CELLS
READER = {"lbl": "v(xch.xd0.x0.q)", "lblb": "v(xch.xd0.x1.q)"}


def sweep_columns(keeper_slope, trip, read, supply=1.08, read_slope=0.0, side="lbl"):
    """Columns shaped like one side's sweep, with a keeper that pushes slope * (supply - line) above its trip."""
    path = np.round(np.arange(0, 6.0001, 0.005), 6)
    swept = supply * np.select(
        [path < 2, path < 3, path < 4, path < 5],
        [0 * path, path - 2, 2.5 - path / 2, 0.5 + 0 * path],
        path / 2 - 2,
    )
    held = supply * np.clip(path - 1.5, 0, 1)
    word = supply * np.select([path < 1, path < 2, path < 4, path < 5], [path, 2 - path, 0 * path, path - 4],
                              1 + 0 * path)
    write_only = supply * np.select([path < 1, path < 2], [path, 2 - path], 0 * path)
    pushed = np.where(swept > trip, keeper_slope * (supply - swept), 0.0)
    drawn = np.where(word > supply / 2, read + read_slope * swept, 0.0)
    into = drawn - pushed
    stored = "low" if side == "lbl" else "high"
    others = supply if stored == "low" else 0.0
    reader = (np.where(path < 1, 0.5, 0.0) + np.where(word > supply / 2, 0.05, 0.0)) if stored == "low" \
        else np.where(path < 1, 0.5, supply) - np.where(word > supply / 2, 0.05, 0.0)
    columns = {name: np.where(path < 0.5, 0.5, others) for name in CELLS}
    columns[READER[side]] = reader
    line, other = ("v(xch.lbl)", "v(xch.lblb)") if side == "lbl" else ("v(xch.lblb)", "v(xch.lbl)")
    meter, other_meter = ("i(vmeter)", "i(vmeterb)") if side == "lbl" else ("i(vmeterb)", "i(vmeter)")
    own_word, other_word = ("v(rwl)", "v(wl1)") if side == "lbl" else ("v(wl1)", "v(rwl)")
    return columns | {
        "v-sweep": path,
        line: swept,
        other: held,
        meter: into,
        other_meter: np.zeros_like(path),
        own_word: word,
        other_word: write_only,
        "v(vddc)": np.full_like(path, supply),
    }


def write(folder, lbl, lblb, names=NAMES):
    write_table(folder / "keeper_lblb.dat", lblb, NAMES)
    return write_table(folder / "keeper.dat", lbl, names)


def run_main(folder, monkeypatch, capsys):
    return run_post(keeper, folder, monkeypatch, capsys)


def test_share_peaks_just_above_the_trip(tmp_path, monkeypatch, capsys):
    print("checking a keeper of 10 uA/V above 0.6 V against 40 uA on both sides")
    write(tmp_path, sweep_columns(10e-6, 0.6, 40e-6), sweep_columns(10e-6, 0.6, 40e-6, side="lblb"))
    figures = run_main(tmp_path, monkeypatch, capsys)
    for name in ("keeper_share_pct", "keeper_share_lbl_pct", "keeper_share_lblb_pct"):
        assert figures[name] == pytest.approx(100 * 10e-6 * 0.48 / 40e-6, abs=0.1)
    assert figures["read_lbl_ua"] == pytest.approx(40, abs=0.01)


def test_larger_side_is_taken_in_both_orders(tmp_path, monkeypatch, capsys):
    print("checking a weak reader on LBLB, then on LBL")
    write(tmp_path, sweep_columns(10e-6, 0.6, 40e-6), sweep_columns(10e-6, 0.6, 20e-6, side="lblb"))
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["keeper_share_lblb_pct"] == pytest.approx(100 * 10e-6 * 0.478 / 20e-6, abs=0.1)
    assert figures["keeper_share_lbl_pct"] == pytest.approx(100 * 10e-6 * 0.478 / 40e-6, abs=0.1)
    assert figures["keeper_share_pct"] == pytest.approx(100 * 10e-6 * 0.478 / 20e-6, abs=0.1)
    assert figures["read_lblb_ua"] == pytest.approx(20, abs=0.01)
    write(tmp_path, sweep_columns(10e-6, 0.6, 20e-6), sweep_columns(10e-6, 0.6, 40e-6, side="lblb"))
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["keeper_share_pct"] == pytest.approx(100 * 10e-6 * 0.478 / 20e-6, abs=0.1)
    assert figures["keeper_share_lblb_pct"] == pytest.approx(100 * 10e-6 * 0.478 / 40e-6, abs=0.1)


def test_currents_are_separated():
    print("checking the keeper and cell currents at two levels on each side")
    for side in ("lbl", "lblb"):
        supply, level, pushed, drawn = keeper.currents(
            sweep_columns(10e-6, 0.6, 40e-6, read_slope=5e-6, side=side), side)
        assert supply == pytest.approx(1.08)
        assert level[0] == pytest.approx(0.54, abs=1e-6) and level[-1] == pytest.approx(1.08, abs=1e-6)
        high = np.argmin(np.abs(level - 0.81))
        assert pushed[high] == pytest.approx(10e-6 * 0.27, rel=1e-3)
        assert drawn[high] == pytest.approx(40e-6 + 5e-6 * 0.81, rel=1e-3)
        assert pushed[0] == pytest.approx(0, abs=1e-12)


def test_worst_share_in_both_orders():
    print("checking that the peak is found at either end")
    level = np.array([0.6, 0.8, 1.0])
    assert keeper.worst_share(level, np.array([4e-6, 2e-6, 0.0]), np.full(3, 40e-6)) == pytest.approx((0.1, 0.6))
    assert keeper.worst_share(level, np.array([0.0, 2e-6, 4e-6]), np.full(3, 40e-6)) == pytest.approx((0.1, 1.0))


def test_a_cell_that_flips_or_does_not_read_fails():
    print("checking flipped cells, dead rows, a low idle line, a flipped idle cell and stuck wordlines")
    data = sweep_columns(10e-6, 0.6, 40e-6)
    data["v(xch.xd0.x0.q)"] = np.where(data["v-sweep"] > 5.5, 1.0, data["v(xch.xd0.x0.q)"])
    with pytest.raises(WaveError):
        keeper.currents(data)
    data = sweep_columns(10e-6, 0.6, 40e-6, side="lblb")
    data["v(xch.xd0.x1.q)"] = np.where(data["v-sweep"] > 5.5, 0.0, data["v(xch.xd0.x1.q)"])
    with pytest.raises(WaveError):
        keeper.currents(data, "lblb")
    for side in ("lbl", "lblb"):
        with pytest.raises(WaveError):
            keeper.currents(sweep_columns(10e-6, 0.6, 0.0, side=side), side)
    data = sweep_columns(10e-6, 0.6, 40e-6)
    data["v(xch.lblb)"] = data["v(xch.lblb)"] * 0.5
    with pytest.raises(WaveError):
        keeper.currents(data)
    data = sweep_columns(10e-6, 0.6, 40e-6, side="lblb")
    data["v(xch.lbl)"] = data["v(xch.lbl)"] * 0.5
    with pytest.raises(WaveError):
        keeper.currents(data, "lblb")
    data = sweep_columns(10e-6, 0.6, 40e-6)
    data["v(xch.xd5.x1.q)"] = np.where(data["v-sweep"] > 3.5, 0.0, data["v(xch.xd5.x1.q)"])
    with pytest.raises(WaveError):
        keeper.currents(data)
    data = sweep_columns(10e-6, 0.6, 40e-6, side="lblb")
    data["v(xch.xd5.x1.q)"] = np.where(data["v-sweep"] > 3.5, 1.08, data["v(xch.xd5.x1.q)"])
    with pytest.raises(WaveError):
        keeper.currents(data, "lblb")
    data = sweep_columns(10e-6, 0.6, 40e-6)
    data["v(rwl)"] = np.where(data["v-sweep"] > 5, 0.0, data["v(rwl)"])
    with pytest.raises(WaveError):
        keeper.currents(data)
    data = sweep_columns(10e-6, 0.6, 40e-6, side="lblb")
    data["v(rwl)"] = np.where(data["v-sweep"] > 5, 1.08, data["v(rwl)"])
    with pytest.raises(WaveError):
        keeper.currents(data, "lblb")
    with pytest.raises(WaveError):
        keeper.currents(sweep_columns(10e-6, 0.6, 40e-6), "gbl")


def test_missing_or_garbled_input_fails(tmp_path, monkeypatch):
    print("checking missing, garbled and short sweeps")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveError):
        keeper.main()
    write_table(tmp_path / "keeper.dat", sweep_columns(10e-6, 0.6, 40e-6), NAMES)
    with pytest.raises(WaveError):
        keeper.main()
    write(tmp_path, sweep_columns(10e-6, 0.6, 40e-6), sweep_columns(10e-6, 0.6, 40e-6, side="lblb"),
          names=NAMES[:2] + NAMES[3:])
    with pytest.raises(WaveError):
        keeper.main()
    path = write(tmp_path, sweep_columns(10e-6, 0.6, 40e-6), sweep_columns(10e-6, 0.6, 40e-6, side="lblb"))
    lines = path.read_text().splitlines()
    lines[700] = lines[700] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        keeper.main()
    lines[700] = lines[700].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        keeper.main()
    short = {name: values[:1100] for name, values in sweep_columns(10e-6, 0.6, 40e-6, side="lblb").items()}
    with pytest.raises(WaveError):
        keeper.currents(short, "lblb")
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(WaveError):
        keeper.main()
