"""Tests of the write fight measurement"""

import numpy as np
import pytest

from measure import fight
from measure.wave import WaveError
from tests.helpers import run_post, write_table

NAMES = ("time", "v(xcha.lbl)", "v(xcha.lblb)", "v(xchb.lbl)", "v(xchb.lblb)", "v(xcha.xd0.x0.q)", "v(xchb.xd0.x0.qb)",
         "v(gbla)", "v(gblbb)", "v(vdd)")


def columns(level_lbl, level_lblb, supply=1.08, drift=0.0, old_high=0.055):
    """Waveforms shaped like the bench's, with both lines falling to the given levels at 1.3 ns."""
    time = np.linspace(0, 4e-9, 401)
    fall = np.clip((time - 1.3e-9) / 0.3e-9, 0, 1)

    def line(level):
        return supply - (supply - level) * fall + drift * np.clip((time - 3e-9) / 1e-9, 0, 1)

    high = np.full_like(time, supply)
    held = supply - (supply - old_high) * fall
    return {
        "time": time,
        "v(xcha.lbl)": line(level_lbl),
        "v(xcha.lblb)": high,
        "v(xchb.lbl)": high,
        "v(xchb.lblb)": line(level_lblb),
        "v(xcha.xd0.x0.q)": held,
        "v(xchb.xd0.x0.qb)": held,
        "v(gbla)": line(level_lbl) * 2 / 3,
        "v(gblbb)": line(level_lblb) * 2 / 3,
        "v(vdd)": np.full_like(time, supply),
    }


def write(folder, data, names=NAMES):
    return write_table(folder / "fight.dat", data, names)


def run_main(folder, monkeypatch, capsys):
    return run_post(fight, folder, monkeypatch, capsys)


def test_the_worse_side_is_printed_in_both_orders(tmp_path, monkeypatch, capsys):
    print("checking that either side can be the worse")
    write(tmp_path, columns(0.015, 0.012))
    assert run_main(tmp_path, monkeypatch, capsys)["write_fight_mv"] == pytest.approx(15.0, abs=0.01)
    write(tmp_path, columns(0.009, 0.018))
    assert run_main(tmp_path, monkeypatch, capsys)["write_fight_mv"] == pytest.approx(18.0, abs=0.01)


def test_levels_of_each_side():
    print("checking the levels and held nodes of both sides")
    levels = fight.fight_levels(columns(0.0151, 0.0072, old_high=0.06))
    assert levels["lbl"] == pytest.approx((0.0151, 0.06, 0.0151 * 2 / 3), abs=1e-5)
    assert levels["lblb"] == pytest.approx((0.0072, 0.06, 0.0048), abs=1e-5)


def test_a_write_in_the_wrong_direction_fails():
    print("checking a write that leaves the line high or pulls its partner low")
    with pytest.raises(WaveError):
        fight.fight_levels(columns(0.5, 0.01))
    data = columns(0.015, 0.015)
    data["v(xcha.lblb)"] = data["v(xcha.lbl)"]
    with pytest.raises(WaveError):
        fight.fight_levels(data)


def test_a_gbl_above_its_line_fails():
    print("checking a GBL that ends above the line it drives")
    data = columns(0.015, 0.012)
    data["v(gbla)"] = data["v(xcha.lbl)"] * 1.5
    with pytest.raises(WaveError):
        fight.fight_levels(data)


def test_a_cell_that_stopped_fighting_fails():
    print("checking a held node that lies below the line")
    with pytest.raises(WaveError):
        fight.fight_levels(columns(0.015, 0.012, old_high=0.005))


def test_an_unsettled_line_fails():
    print("checking a line that still moves at the end")
    with pytest.raises(WaveError):
        fight.fight_levels(columns(0.015, 0.012, drift=0.002))
    fight.fight_levels(columns(0.015, 0.012, drift=0.0001))


def test_missing_or_garbled_input_fails(tmp_path, monkeypatch):
    print("checking missing and garbled waveforms")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveError):
        fight.main()
    write(tmp_path, columns(0.015, 0.012), names=NAMES[:-1])
    with pytest.raises(WaveError):
        fight.main()
    path = write(tmp_path, columns(0.015, 0.012))
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        fight.main()
    short = {name: values[:50] for name, values in columns(0.015, 0.012).items()}
    with pytest.raises(WaveError):
        fight.fight_levels(short)
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(WaveError):
        fight.main()
