"""Tests of the energy bench measurement"""

import re
from pathlib import Path

import numpy as np
import pytest

from measure import energy
from measure.pattern import Cycle

SUPPLY = 1.2
NS = 1e-9
ROOT = Path(__file__).resolve().parent.parent

NETLIST = """* small macro
.subckt ovecim8 clk a b
+ vdd vddc vss

* blocks
Xphase clk p vdd vss phase_gen
Xio0 p a
+ vdd vss gbl_io
Xio1 p b vdd vss gbl_io
Xch0 p a vddc vss channel $ on the array rail
Xtree0 a p vddc vss tree8
Xtree1 b p vddc vss tree8
Xwire p vss cparasitic c=2f
.ends ovecim8
"""

SUPPLIES = {
    "vdd_phase": ("phase_gen", "vdd"),
    "vdd_io0": ("gbl_io", "vdd"),
    "vdd_io1": ("gbl_io", "vdd"),
    "vdd_ch0": ("channel", "vddc"),
    "vdd_tree0": ("tree0", "vddc"),
    "vdd_tree1": ("tree1", "vddc"),
}

CYCLES = [
    Cycle("idle"),
    Cycle("write", 0, 1),
    Cycle("compute", 0, 0, (3,)),
    Cycle("compute", 1, 0, (1,)),
    Cycle("compute", 0, 0, (2,), True),
    Cycle("read", 0),
    Cycle("idle"),
]


def synthesize(active_ua, standby_ua, drift_ua=None, compute_extra_ua=None, kind_extra_ua=None):
    """Supply currents of an ideal run: a flat current per block while clocked, another in standby.

    compute_extra_ua adds to every compute cycle, and kind_extra_ua {cycle index: {node: uA}} to one cycle.
    """
    drift_ua = drift_ua or {}
    compute_extra_ua = compute_extra_ua or {}
    kind_extra_ua = kind_extra_ua or {}
    stop = 2 + 10 * len(CYCLES) + 80
    time = np.round(np.arange(0, stop + 0.005, 0.01), 3)
    data = {"time": time * NS, "v(vdd_phase)": np.full_like(time, SUPPLY)}
    clock = np.zeros_like(time)
    for index in range(len(CYCLES)):
        edge = 2 + 10 * index
        share = np.clip((time - edge + 0.05) / 0.1, 0, 1) - np.clip((time - edge - 4.95) / 0.1, 0, 1)
        clock += SUPPLY * share
    data["v(clk)"] = clock
    clocked = time < 2 + 10 * len(CYCLES)
    computing = np.zeros_like(time, dtype=bool)
    for index, cycle in enumerate(CYCLES):
        if cycle.mode == "compute":
            computing |= (time >= 2 + 10 * index) & (time < 12 + 10 * index)
    standby_start = 2 + 10 * len(CYCLES)
    for node in SUPPLIES:
        current = np.where(clocked, active_ua[node], standby_ua[node])
        current = current + np.where(computing, compute_extra_ua.get(node, 0.0), 0.0)
        for index, extra in kind_extra_ua.items():
            inside = (time >= 2 + 10 * index) & (time < 12 + 10 * index)
            current = current + np.where(inside, extra.get(node, 0.0), 0.0)
        slope = drift_ua.get(node, 0.0) * (time - standby_start) / 80
        current = current + np.where(clocked, 0.0, slope)
        data[f"i(v{node})"] = -current * 1e-6
    return data


ACTIVE = {"vdd_phase": 50.0, "vdd_io0": 10.0, "vdd_io1": 20.0, "vdd_ch0": 100.0, "vdd_tree0": 40.0,
          "vdd_tree1": 4.0}
STANDBY = {"vdd_phase": 0.2, "vdd_io0": 0.05, "vdd_io1": 0.07, "vdd_ch0": 0.5, "vdd_tree0": 0.01,
           "vdd_tree1": 0.02}


def pj(microamps):
    """Energy of one 10 ns cycle at a flat current."""
    return microamps * 1e-6 * SUPPLY * 10e-9 / 1e-12


def test_split_netlist_gives_each_block_its_own_supply():
    print("splitting a three-block macro")
    text, signals, supplies = energy.split_netlist(NETLIST)
    assert signals == ["clk", "a", "b", "vss"]
    assert supplies == [("vdd_phase", "vdd"), ("vdd_io0", "vdd"), ("vdd_io1", "vdd"), ("vdd_ch0", "vddc"),
                        ("vdd_tree0", "vddc"), ("vdd_tree1", "vddc")]
    assert "Xio0 p a vdd_io0 vss gbl_io" in text
    assert "Xch0 p a vdd_ch0 vss channel" in text
    assert "Xtree1 b p vdd_tree1 vss tree8" in text
    assert "Xwire p vss cparasitic c=2f" in text
    assert "Xdut clk a b 0 vdd_phase vdd_io0 vdd_io1 vdd_ch0 vdd_tree0 vdd_tree1 ovecim8_split" in text
    assert re.search(r"^Vvdd_ch0 vdd_ch0 0 \{vdd\}", text, re.M)
    assert " vdd " not in text.split(".ends")[0]
    assert energy.block_supplies(NETLIST) == SUPPLIES


@pytest.mark.parametrize("broken", [
    NETLIST.replace("Xphase clk p vdd vss", "Xphase clk p vdd vddc vss"),
    NETLIST.replace("Xphase clk p vdd vss", "Xphase clk p vss"),
    NETLIST.replace(".ends ovecim8\n", ""),
    NETLIST.replace("ovecim8", "ovecim4"),
    NETLIST.replace("+ vdd vddc vss", "+ vdd vss"),
    "+ continued\n" + NETLIST,
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(energy.EnergyError):
        energy.split_netlist(broken)


def test_block_energy_and_standby_have_known_values():
    print("computes, a write, a read and an idle cycle at flat block currents")
    figures, _ = energy.analyse(synthesize(ACTIVE, STANDBY), CYCLES, SUPPLIES)
    assert figures["cycles_1b"] == 2 and figures["cycles_2b"] == 1
    assert figures["cycles_write"] == 1 and figures["cycles_read"] == 1 and figures["cycles_idle"] == 1
    for kind in energy.KINDS:
        assert figures[f"energy_phase_gen_{kind}_pj"] == pytest.approx(pj(50), rel=1e-3)
        assert figures[f"energy_gbl_io_{kind}_pj"] == pytest.approx(pj(30), rel=1e-3)
        assert figures[f"energy_vdd_{kind}_pj"] == pytest.approx(pj(80), rel=1e-3)
        assert figures[f"energy_vddc_{kind}_pj"] == pytest.approx(pj(144), rel=1e-3)
        assert figures[f"energy_total_{kind}_pj"] == pytest.approx(pj(224), rel=1e-3)
    assert figures["energy_tree0_1b_pj"] == pytest.approx(pj(40), rel=1e-3)
    assert figures["energy_tree1_1b_pj"] == pytest.approx(pj(4), rel=1e-3)
    assert figures["tree1_share_1b_pct"] == pytest.approx(100 * 4 / 224, rel=1e-3)
    assert figures["standby_phase_gen_ua"] == pytest.approx(0.2, rel=1e-3)
    assert figures["standby_gbl_io_ua"] == pytest.approx(0.12, rel=1e-3)
    assert figures["standby_vdd_ua"] == pytest.approx(0.32, rel=1e-3)
    assert figures["standby_tree1_ua"] == pytest.approx(0.02, rel=1e-3)
    assert figures["standby_total_ua"] == pytest.approx(0.85, rel=1e-3)


def test_each_kind_of_cycle_takes_its_own_cycles():
    print("extra current in one cycle of each kind")
    extra = {
        0: {"vdd_phase": 500.0},
        1: {"vdd_io0": 30.0},
        2: {"vdd_tree1": 2.0},
        3: {"vdd_tree1": 6.0},
        4: {"vdd_tree1": 60.0, "vdd_ch0": 20.0},
        5: {"vdd_io1": 10.0},
        6: {"vdd_phase": 5.0},
    }
    figures, _ = energy.analyse(synthesize(ACTIVE, STANDBY, kind_extra_ua=extra), CYCLES, SUPPLIES)
    # the steps between cycles fall on a 10 ps grid, which moves each figure by up to 0.3%
    assert figures["energy_gbl_io_write_pj"] == pytest.approx(pj(60), rel=5e-3)
    assert figures["energy_gbl_io_read_pj"] == pytest.approx(pj(40), rel=5e-3)
    assert figures["energy_gbl_io_1b_pj"] == pytest.approx(pj(30), rel=5e-3)
    assert figures["energy_tree1_1b_pj"] == pytest.approx(pj(8), rel=5e-3)
    assert figures["energy_tree1_2b_pj"] == pytest.approx(pj(64), rel=5e-3)
    assert figures["energy_channel_2b_pj"] == pytest.approx(pj(120), rel=5e-3)
    assert figures["energy_total_2b_pj"] == pytest.approx(pj(304), rel=5e-3)
    assert figures["tree1_share_1b_pct"] == pytest.approx(100 * 8 / 228, rel=5e-3)
    # the first cycle starts from the initial states, so the idle figure takes the last one alone
    assert figures["energy_phase_gen_idle_pj"] == pytest.approx(pj(55), rel=5e-3)


@pytest.mark.parametrize("node", ["vdd_io0", "vdd_io1"])
def test_only_compute_cycles_count(node):
    figures, _ = energy.analyse(synthesize(ACTIVE, STANDBY, compute_extra_ua={node: 30.0}), CYCLES, SUPPLIES)
    assert figures["energy_gbl_io_1b_pj"] == pytest.approx(pj(60), rel=1e-3)
    assert figures["energy_gbl_io_write_pj"] == pytest.approx(pj(30), rel=1e-3)
    assert figures["energy_phase_gen_1b_pj"] == pytest.approx(pj(50), rel=1e-3)


@pytest.mark.parametrize("node", ["vdd_io0", "vdd_ch0"])
def test_standby_still_falling_fails(node):
    with pytest.raises(energy.EnergyError, match="not settled"):
        energy.analyse(synthesize(ACTIVE, STANDBY, drift_ua={node: -0.4}), CYCLES, SUPPLIES)


def test_small_settled_drift_passes():
    figures, _ = energy.analyse(synthesize(ACTIVE, STANDBY, drift_ua={"vdd_ch0": -0.04}), CYCLES, SUPPLIES)
    # the window is the last 10 of the 80 ns, where the drift adds 0.0375 uA on average
    assert figures["standby_channel_ua"] == pytest.approx(0.5 - 0.0375, rel=1e-3)


def test_short_standby_fails():
    data = synthesize(ACTIVE, STANDBY)
    keep = data["time"] < (2 + 10 * len(CYCLES) + 65) * NS
    with pytest.raises(energy.EnergyError, match="shorter"):
        energy.analyse({name: values[keep] for name, values in data.items()}, CYCLES, SUPPLIES)


def test_missing_or_garbled_waveforms_fail():
    data = synthesize(ACTIVE, STANDBY)
    del data["i(vvdd_io1)"]
    with pytest.raises(energy.EnergyError, match="i\\(vvdd_io1\\)"):
        energy.analyse(data, CYCLES, SUPPLIES)
    with pytest.raises(energy.EnergyError):
        energy.analyse(synthesize(ACTIVE, STANDBY), CYCLES[:-1], SUPPLIES)
    short = synthesize(ACTIVE, STANDBY)
    keep = short["time"] < 75 * NS
    with pytest.raises(energy.EnergyError):
        energy.analyse({name: values[keep] for name, values in short.items()}, CYCLES, SUPPLIES)
    with pytest.raises(energy.EnergyError):
        energy.analyse(synthesize(ACTIVE, STANDBY), [Cycle("idle")] * len(CYCLES), SUPPLIES)


def test_figures_are_read_and_garbled_logs_fail(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("reading energy.dat\nenergy_vdd_pj = 1.05\nstandby_vdd_ua = 0.61\n")
    assert energy.read_figures(log) == {"energy_vdd_pj": 1.05, "standby_vdd_ua": 0.61}
    log.write_text("energy_vdd_pj = 1.0x5\n")
    with pytest.raises(energy.EnergyError):
        energy.read_figures(log)
    log.write_text("error: energy.dat is missing\n")
    with pytest.raises(energy.EnergyError):
        energy.read_figures(log)
    with pytest.raises(energy.EnergyError):
        energy.read_figures(tmp_path / "absent.log")


def test_document_puts_budget_beside_measurement():
    figures, _ = energy.analyse(synthesize(ACTIVE, STANDBY), CYCLES, SUPPLIES)
    figures["energy_phase_gen_1b_pj"] = 0.312
    figures.update({f"energy_row_driver_{kind}_pj": 0.2 for kind in energy.KINDS})
    text = energy.document(figures, "build/run")
    print(text)
    assert "| Block | Budget (pJ) | 1-bit compute | 2-bit compute | write | read | idle, clk running |" in text
    assert f"| phase_gen | 0.40 | 0.312 | {pj(50):.3f} |" in text
    assert f"| vdd in all | 1.10 | {pj(80):.3f} |" in text
    assert f"| the tree of T1 | {pj(4):.3f} |" in text
    assert "The tree of T1 draws 0.048 pJ of a 1-bit compute cycle, 1.8% of" in text
    assert "2 1-bit computes, 1 2-bit compute, 1 write, 1 read and 1 idle cycle with clk running." in text
    assert "make energy" in text and "`build/run`" in text

    # a run without idle cycles leaves that column out
    del figures["cycles_idle"]
    assert "idle" not in energy.document(figures, "build/run").split("## Standby")[0].split("| Block")[1]
    del figures["energy_gbl_io_2b_pj"]
    with pytest.raises(energy.EnergyError):
        energy.document(figures, "build/run")


def test_bench_saves_every_generated_supply():
    print("comparing the bench's saved currents with circuits/ovecim8.sp")
    bench = (ROOT / "benches" / "energy.sp").read_text()
    written = set(re.findall(r"\bi\((vvdd_\w+)\)", bench))
    expected = {f"v{node}" for node in energy.block_supplies(energy.MACRO.read_text())}
    assert written == expected


def test_committed_include_is_current():
    assert energy.main(["netlist", "--check"]) == 0
