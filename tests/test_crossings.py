"""Tests of the crossings runner."""

import pytest

from measure import crossings


def test_section_keeps_every_output_line(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "DOCUMENT", tmp_path / "crossings.md")
    crossings.write("crossings", [("cells", "slow_cold", 0, ["cells slow_cold: wrong_entries=0", "row cells_truth, met"])])
    text = (tmp_path / "crossings.md").read_text()
    assert "| cells | slow_cold (ss, 1.08 V, -20 C, passives at wcs) | 0 | cells slow_cold: wrong_entries=0<br>row cells_truth, met |" in text
    assert "## Macro on fixed seeds\n\nNot run yet." in text


def test_each_part_keeps_the_other(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "DOCUMENT", tmp_path / "crossings.md")
    crossings.write("crossings", [("cells", "slow_cold", 0, ["alpha run"])])
    crossings.write("seeds", [("macro", "slow", 1, ["error: second"])])
    crossings.write("crossings", [("cells", "slow_cold", 0, ["gamma run"])])
    text = (tmp_path / "crossings.md").read_text()
    assert "gamma run" in text and "error: second" in text and "alpha run" not in text
    assert text.count("## Crossings") == 1 and text.count("## Macro on fixed seeds") == 1


def test_failed_run_fails_the_target(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "DOCUMENT", tmp_path / "crossings.md")
    monkeypatch.setattr(crossings, "simulate", lambda bench, corner, samples, cores=None: (bench, corner, 2, ["boom"]))
    assert crossings.main(["seeds", "--jobs", "1"]) == 1
    assert "boom" in (tmp_path / "crossings.md").read_text()


def test_bad_arguments_fail():
    with pytest.raises(SystemExit):
        crossings.main(["nothing"])
    with pytest.raises(SystemExit):
        crossings.main(["seeds", "--jobs", "0"])
    with pytest.raises(SystemExit):
        crossings.main(["seeds", "--cores", "0"])


def test_cores_reach_each_signoff_sim(monkeypatch):
    calls = []

    def run(command, **options):
        calls.append(command)
        return type("Result", (), {"stdout": "macro slow: wrong_macv=0\n", "stderr": "", "returncode": 0})()

    monkeypatch.setattr(crossings.subprocess, "run", run)
    assert crossings.simulate("macro", "slow", 3, cores=2)[2] == 0
    assert calls[-1][-2:] == ["-j", "2"]
    crossings.simulate("macro", "slow", 3)
    assert "-j" not in calls[-1]
