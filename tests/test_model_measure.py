"""Tests of the model bench's readout and parameter file."""

from pathlib import Path

import numpy as np
import pytest

from measure import model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SUPPLY = 1.2
TIME = np.arange(0, 6e-9 + 1e-12, 2e-12)


def ramp(start_ns, rising=True, edge_ns=0.05):
    """A rail-to-rail edge whose midpoint lies at start_ns + edge_ns / 2."""
    level = np.interp(TIME, [start_ns * 1e-9, (start_ns + edge_ns) * 1e-9], [0.0, SUPPLY])
    return level if rising else SUPPLY - level


def test_wire_caps_add_both_ends_of_each_capacitor():
    caps = model.wire_caps((CASES / "model_extract.spice").read_text())
    assert caps["s0"] == pytest.approx(3.5e-15)
    assert caps["u0"] == pytest.approx(2.0e-15)
    assert caps["s3"] == pytest.approx(4.0e-15)
    assert "a" not in caps


def test_wire_caps_of_a_schematic_are_empty():
    assert model.wire_caps(Path(ROOT / "circuits/subtree4.sp").read_text()) == {}


def test_garbled_wire_capacitor_fails():
    with pytest.raises(model.ModelError):
        model.wire_caps(".subckt subtree4 a\nCw0 a vss four\n.ends\n")


@pytest.mark.parametrize("text, value", [("4f", 4e-15), ("1.2u", 1.2e-6), ("4.4e-15", 4.4e-15), ("2meg", 2e6), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value)


def test_extracted_names_are_recognised():
    assert model.extracted_names((CASES / "model_extract.spice").read_text())
    assert not model.extracted_names(Path(ROOT / "circuits/subtree4.sp").read_text())
    with pytest.raises(model.ModelError, match="no subtree4"):
        model.extracted_names(".subckt other a\n.ends\n")


def test_tree8_buffer_and_routes():
    routes, buffer = model.tree8_parts(Path(ROOT / "circuits/tree8.sp").read_text(), 3)
    assert model.spice_number(routes["a3"]) == pytest.approx(4e-15)
    assert model.spice_number(routes["t3"]) == pytest.approx(2e-15)
    assert sorted(fields[0] for fields in buffer) == ["Xn13", "Xn23", "Xp13", "Xp23"]


def test_tree8_without_buffer_fails():
    with pytest.raises(model.ModelError, match="buffer"):
        model.tree8_parts("Xwa3 a3 vss cparasitic c=4f\nXwt3 t3 vss cparasitic c=2f\n", 3)


def test_slot_sources_rise_at_their_steps():
    sources = model.slot_sources([[("a", 0)], [("b", 0), ("a", 1)]], ["a", "b", "c"])
    assert sources["c"] == "0"
    second = model.FALL_NS + model.SLOT_NS + model.STAGGER_NS
    assert f"{second:.3f}n 0 {second + model.EDGE_NS:.3f}n {{vdd}}" in sources["a"]
    assert sources["b"].startswith("pwl(0.000n 0 ")
    inverted = model.slot_sources([[("a", 0)]], ["a"], invert=True)["a"]
    assert inverted.startswith("pwl(0.000n {vdd} ") and f"{model.FALL_NS + model.EDGE_NS:.3f}n 0" in inverted


def test_probe_names_follow_the_netlist():
    assert model.probe("xsub.x01_c1", True) == "v(xsub.x01_c1)"
    assert model.probe("xsub.x01_c1", False) == "v(xsub.x01.c1)"
    assert model.probe("xsub.x3_c2", False) == "v(xsub.x3.c2)"
    assert model.probe("xsub.u1", False) == "v(xsub.u1)"


def slot_waves(edges_ns):
    waves = {"time": TIME}
    for net, start in edges_ns.items():
        waves[f"v({net})"] = ramp(start) if start is not None else np.zeros_like(TIME)
    return waves


def test_arc_runs_from_its_input_to_the_output_in_its_slot():
    slot = 0
    begin = model.FALL_NS
    waves = slot_waves({"a": begin + 0.2, "y": begin + 0.5})
    found = model.arcs(waves, SUPPLY, [[("a", 0)]], [("y_ns", slot, "a", "y")])
    assert found["y_ns"] == pytest.approx(0.3e-9, abs=2e-12)


def test_arc_with_an_early_output_fails():
    begin = model.FALL_NS
    waves = slot_waves({"a": begin + 0.5, "y": begin + 0.2})
    with pytest.raises(model.ModelError, match="did not rise after"):
        model.arcs(waves, SUPPLY, [[("a", 0)]], [("y_ns", 0, "a", "y")])


def test_arc_without_its_input_fails():
    waves = slot_waves({"a": None, "y": model.FALL_NS + 0.2})
    with pytest.raises(model.ModelError, match="never rose"):
        model.arcs(waves, SUPPLY, [[("a", 0)]], [("y_ns", 0, "a", "y")])


def tree_waves(lbl_ns, macv_ns, value):
    waves = {"time": TIME}
    for channel, start in enumerate(lbl_ns):
        waves[f"v(lbl{channel})"] = ramp(start, rising=False)
    for bit in range(5):
        waves[f"v(macv{bit})"] = ramp(macv_ns[bit]) if (value >> bit) & 1 else np.zeros_like(TIME)
    return waves


def test_tree_delay_runs_from_the_latest_lbl_to_the_last_bit():
    waves = tree_waves([1.0] * 7 + [1.2], [0, 0, 0, 2.4, 1.9], 24)
    assert model.tree_delay(waves, SUPPLY, 24) == pytest.approx(1.2e-9, abs=2e-12)
    waves = tree_waves([1.2] + [1.0] * 7, [0, 0, 0, 1.9, 2.4], 24)
    assert model.tree_delay(waves, SUPPLY, 24) == pytest.approx(1.2e-9, abs=2e-12)


def test_tree_with_a_wrong_sum_fails():
    waves = tree_waves([1.0] * 8, [0, 0, 0, 2.4, 1.9], 24)
    with pytest.raises(model.ModelError, match="settled at 24"):
        model.tree_delay(waves, SUPPLY, 23)


def test_energy_of_a_constant_current():
    waves = {"time": TIME, "i(v)": np.full_like(TIME, -10e-6)}
    assert model.supply_energy(waves, "i(v)", SUPPLY, 1e-9, 3e-9) == pytest.approx(24e-15, rel=1e-3)


@pytest.mark.parametrize("model_ns, transistor_ns, expected", [(1.1, 1.0, 10.0), (0.9, 1.0, 10.0), (2.0, 1.0, 100.0)])
def test_error_is_relative_to_the_transistors(model_ns, transistor_ns, expected):
    assert model.error_pct(model_ns, transistor_ns) == pytest.approx(expected)


def test_zero_transistor_delay_fails():
    with pytest.raises(model.ModelError):
        model.error_pct(1.0, 0.0)


def test_parameter_file_round_trip(tmp_path):
    values = {name: index + 0.5 for index, name in enumerate(model.NAMES)}
    path = tmp_path / "corner.params"
    model.write_params(path, values, "slow", "ss", "1.08", "85")
    assert path.read_text().splitlines()[0].startswith("# OVECIM model parameters at slow")
    assert model.read_params(path) == values


def test_parameter_file_needs_every_name(tmp_path):
    values = {name: 1.0 for name in model.NAMES if name != "fa28_sum_from_carry_ns"}
    with pytest.raises(model.ModelError, match="fa28_sum_from_carry_ns"):
        model.write_params(tmp_path / "x.params", values, "typical", "tt", "1.2", "27")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "bad.params"
    path.write_text("# header\nhfmc_ns fast\n")
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_params(path)
    with pytest.raises(model.ModelError, match="missing"):
        model.read_params(tmp_path / "none.params")


def test_committed_typical_parameters_are_complete():
    path = ROOT / "model" / "typical.params"
    assert "typical" in path.read_text().splitlines()[0]
    values = model.read_params(path)
    assert set(values) == set(model.NAMES)
    assert all(values[name] > 0 for name in model.DELAYS)


def test_model_output_is_read():
    summary, delays = model.parse_model((CASES / "model_tb_output.txt").read_text())
    assert summary["vectors"] == 3 and summary["mac_delay_ns"] == pytest.approx(1.855)
    assert delays == [("01033333", 16, pytest.approx(1.855)), ("33333333", 24, pytest.approx(1.2)),
                      ("33333010", 16, pytest.approx(1.855))]


def test_slowest_vector_wins_and_ties_go_to_the_larger_sum():
    delays = [("0103", 4, 1.0), ("3333", 12, 1.5), ("1100", 2, 1.5), ("3330", 9, 0.5)]
    assert model.slowest(delays) == ([3, 3, 3, 3], 1.5)
    assert model.slowest(delays[::-1]) == ([3, 3, 3, 3], 1.5)
    assert model.slowest([("0103", 4, 2.0), ("3333", 12, 1.5)]) == ([0, 1, 0, 3], 2.0)


def test_first_of_equal_vectors_wins():
    assert model.slowest([("0111", 3, 1.0), ("1110", 3, 1.0)])[0] == [0, 1, 1, 1]


def test_no_vectors_to_rank_fails():
    with pytest.raises(model.ModelError):
        model.slowest([])


SUMMARY = "vectors = 1\nwrong_macv = 0\nmac_delay_ns = 1\nenergy_fj = 1\n"


@pytest.mark.parametrize("text, code", [
    ("error: vector 33333333 gave macv 0, expected 24\n" + SUMMARY, 0),
    ("macv = 24\n" + SUMMARY, 1),
    ("macv = 24\nvectors = 1\nenergy_fj = 1\n", 0),
    ("FATAL: model/typical.params: no value for hfmc_ns\n", 0),
    (SUMMARY.replace("wrong_macv = 0", "wrong_macv = 2"), 0),
    (SUMMARY.replace("vectors = 1", "vectors = 2") + "vector 33 macv 6 delay_ns 1.0\n", 0),
])
def test_failed_or_short_model_output_fails(text, code):
    with pytest.raises(model.ModelError):
        model.parse_model(text, code)


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model.ModelError, match="not set"):
        model.environment()

