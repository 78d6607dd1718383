"""Tests of the keeper share measurement"""

import numpy as np
import pytest

from measure import keeper
from measure.wave import WaveError
from tests.helpers import run_post, write_table

IDLE = tuple(f"v(xch.xd{pair}.x{half}.q)" for pair in range(8) for half in range(2))[1:]
NAMES = ("v-sweep", "v(xch.lbl)", "i(vmeter)", "v(rwl)", "v(xch.lblb)", "v(vddc)", "v(xch.xd0.x0.q)") + IDLE


def sweep_columns(keeper_slope, trip, read, supply=1.08, read_slope=0.0):
    """Columns shaped like the bench's sweep, with a keeper that pushes slope * (supply - LBL) above its trip."""
    path = np.round(np.arange(0, 6.0001, 0.005), 6)
    lbl = supply * np.select(
        [path < 2, path < 3, path < 4, path < 5],
        [0 * path, path - 2, 2.5 - path / 2, 0.5 + 0 * path],
        path / 2 - 2,
    )
    rwl = supply * np.select([path < 1, path < 2, path < 4, path < 5], [path, 2 - path, 0 * path, path - 4], 1 + 0 * path)
    pushed = np.where(lbl > trip, keeper_slope * (supply - lbl), 0.0)
    drawn = np.where(rwl > supply / 2, read + read_slope * lbl, 0.0)
    into = drawn - pushed
    q = np.where(path < 1, 0.5, 0.0) + np.where(rwl > supply / 2, 0.05, 0.0)
    columns = {name: np.where(path < 0.5, 0.5, supply) for name in IDLE}
    return columns | {
        "v-sweep": path,
        "v(xch.lbl)": lbl,
        "i(vmeter)": into,
        "v(rwl)": rwl,
        "v(xch.xd0.x0.q)": q,
        "v(xch.lblb)": np.full_like(path, supply),
        "v(vddc)": np.full_like(path, supply),
    }


def write(folder, data, names=NAMES):
    return write_table(folder / "keeper.dat", data, names)


def run_main(folder, monkeypatch, capsys):
    return run_post(keeper, folder, monkeypatch, capsys)


def test_share_peaks_just_above_the_trip(tmp_path, monkeypatch, capsys):
    print("checking a keeper of 10 uA/V above 0.6 V against 40 uA")
    write(tmp_path, sweep_columns(10e-6, 0.6, 40e-6))
    share = run_main(tmp_path, monkeypatch, capsys)["keeper_share_pct"]
    assert share == pytest.approx(100 * 10e-6 * 0.48 / 40e-6, abs=0.1)


def test_currents_are_separated():
    print("checking the keeper and cell currents at two levels")
    supply, level, pushed, drawn = keeper.currents(sweep_columns(10e-6, 0.6, 40e-6, read_slope=5e-6))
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
    print("checking a flipped cell, a dead row, a low LBLB, a flipped idle cell and a stuck wordline")
    data = sweep_columns(10e-6, 0.6, 40e-6)
    data["v(xch.xd0.x0.q)"] = np.where(data["v-sweep"] > 5.5, 1.0, data["v(xch.xd0.x0.q)"])
    with pytest.raises(WaveError):
        keeper.currents(data)
    with pytest.raises(WaveError):
        keeper.currents(sweep_columns(10e-6, 0.6, 0.0))
    data = sweep_columns(10e-6, 0.6, 40e-6)
    data["v(xch.lblb)"] = data["v(xch.lblb)"] * 0.5
    with pytest.raises(WaveError):
        keeper.currents(data)
    data = sweep_columns(10e-6, 0.6, 40e-6)
    data["v(xch.xd5.x1.q)"] = np.where(data["v-sweep"] > 3.5, 0.0, data["v(xch.xd5.x1.q)"])
    with pytest.raises(WaveError):
        keeper.currents(data)
    data = sweep_columns(10e-6, 0.6, 40e-6)
    data["v(rwl)"] = np.where(data["v-sweep"] > 5, 0.0, data["v(rwl)"])
    with pytest.raises(WaveError):
        keeper.currents(data)


def test_missing_or_garbled_input_fails(tmp_path, monkeypatch):
    print("checking missing, garbled and short sweeps")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveError):
        keeper.main()
    write(tmp_path, sweep_columns(10e-6, 0.6, 40e-6), names=NAMES[:2] + NAMES[3:])
    with pytest.raises(WaveError):
        keeper.main()
    path = write(tmp_path, sweep_columns(10e-6, 0.6, 40e-6))
    lines = path.read_text().splitlines()
    lines[700] = lines[700] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        keeper.main()
    lines[700] = lines[700].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        keeper.main()
    short = {name: values[:1100] for name, values in sweep_columns(10e-6, 0.6, 40e-6).items()}
    with pytest.raises(WaveError):
        keeper.currents(short)
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(WaveError):
        keeper.main()
