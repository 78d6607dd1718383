"""Tests of the co-simulation files and readout."""

from pathlib import Path

import pytest

from measure import cosim

CASES = Path(__file__).resolve().parent / "cases"


def run_log():
    return (CASES / "ctrl_cosim_run.log").read_text()


def test_expected_results_follow_the_writes():
    results = cosim.expected(cosim.sequence())
    assert results[2] == ("macv", 24)
    assert results[4] == ("macv", 6)
    assert results[6] == ("macv", 12)
    assert results[9] == ("macv", 8)
    assert results[11] == ("macv", 0)
    assert results[5] == ("q", 0xFF)
    assert results[7] == ("q", 0x5A)
    assert results[10] == ("q", 0x3C)


def test_written_rows_start_at_their_complement():
    weights = cosim.start_weights(cosim.sequence())
    assert weights[0] == 0x00
    assert weights[1] == 0xA5
    assert weights[6] == 0xC3


def test_sequence_has_every_mode_change_that_races():
    modes = [cycle.mode for cycle in cosim.sequence()]
    pairs = set(zip(modes, modes[1:]))
    assert {("write", "compute"), ("compute", "read"), ("read", "compute")} <= pairs
    assert modes[0] == "idle" and modes[-1] == "idle"


def test_command_word_places_each_field():
    word = cosim.command_word(cosim.compute(5, [3, 0, 0, 0, 0, 0, 0, 2]))
    assert word >> 30 == 1
    assert (word >> 28) & 3 == 3
    assert (word >> 24) & 15 == 5
    assert word & 0xFFFF == 0b1000000000000011
    write = cosim.command_word(cosim.Cycle("write", 9, 0x81))
    assert (write >> 28) & 3 == 1 and (write >> 16) & 0xFF == 0x81 and write & 0xFFFF == 0
    assert cosim.command_word(cosim.Cycle("idle")) == 0


def test_clean_run_has_no_wrong_result():
    captures, end = cosim.parse(run_log())
    assert end == 12
    assert cosim.judge(captures, end, cosim.sequence()) == {"wrong_macv": 0, "wrong_reads": 0}


def test_wrong_missing_and_unknown_captures_count():
    text = run_log().replace("cycle 4 macv 6", "cycle 4 macv 7").replace("cycle 9 macv 8", "cycle 9 macv x")
    text = text.replace("cosim capture cycle 7 q 90\n", "")
    captures, end = cosim.parse(text)
    assert cosim.judge(captures, end, cosim.sequence()) == {"wrong_macv": 2, "wrong_reads": 1}


def test_capture_in_the_wrong_cycle_counts_twice():
    text = run_log().replace("cycle 2 macv 24", "cycle 3 macv 24")
    captures, end = cosim.parse(text)
    assert cosim.judge(captures, end, cosim.sequence())["wrong_macv"] == 2


def test_run_without_its_end_fails():
    text = run_log().replace("cosim end cycle 12\n", "")
    captures, end = cosim.parse(text)
    with pytest.raises(cosim.CosimError, match="did not run through"):
        cosim.judge(captures, end, cosim.sequence())


def test_run_ending_early_fails():
    captures, end = cosim.parse(run_log().replace("cosim end cycle 12", "cosim end cycle 7"))
    with pytest.raises(cosim.CosimError, match="cycle 7"):
        cosim.judge(captures, end, cosim.sequence())


def test_garbled_log_fails():
    with pytest.raises(cosim.CosimError, match="twice"):
        cosim.parse(run_log() + "cosim capture cycle 2 macv 24\n")
    captures, end = cosim.parse("ngspice stopped\n")
    with pytest.raises(cosim.CosimError):
        cosim.judge(captures, end, cosim.sequence())


def test_post_fails_without_its_run_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cosim.main([]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cosim.main([]) == 1


def test_post_prints_figures(monkeypatch, tmp_path, capsys):
    (tmp_path / "run.log").write_text(run_log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cosim.main([]) == 0
    output = capsys.readouterr().out
    assert "wrong_macv = 0" in output and "wrong_reads = 0" in output


def test_generated_files_are_current():
    assert cosim.COMMANDS.read_text() == cosim.commands_text(cosim.sequence())
    assert cosim.STATES.read_text() == cosim.states_text(cosim.sequence())
