"""Tests of the co-simulation files and readout."""

import re
from pathlib import Path

import pytest

from measure import cosim, pattern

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


def test_expected_two_bit_results():
    results = cosim.expected(cosim.sequence())
    # 3 times (7 x 3 + 2), then T0 = 12 of the even row alone, then T0 = 12 and T1 = 15
    assert results[14] == ("macv", 69)
    assert results[18] == ("macv", 12)
    assert results[19] == ("macv", 42)
    # the pair read lands a cycle late and returns the weights, not the stored odd row
    assert results[16] == ("q", 0xBFFF)
    assert 15 not in results
    assert results[17] == ("error", 1)


def test_two_bit_write_stores_the_complement_of_bit_1():
    rows = cosim.stored_rows(cosim.write2(11, [3, 2, 1, 0, 0, 1, 2, 3]))
    assert rows == {10: 0b10100101, 11: 0b00111100}
    assert cosim.stored_rows(cosim.Cycle("write", 3, 0x81)) == {3: 0x81}


def test_held_commands_are_not_taken():
    cycles = cosim.sequence()
    taken = cosim.taken(cycles)
    held = [index for index, accepted in enumerate(taken) if not accepted and cycles[index].mode != "idle"]
    assert held == [13, 16]
    assert all(cycles[index] == cycles[index - 1] for index in held)
    # a pair command right after another waits one cycle, a 1-bit one does not
    assert cosim.taken([cosim.read2(2), cosim.read2(4), cosim.read2(4), cosim.compute(3, [1] * 8)]) == \
        [True, False, True, False]


def test_refusals_follow_the_pair_mode():
    cycles = [cosim.write2(4, [1] * 8), cosim.write2(4, [1] * 8), cosim.compute(5, [3] * 8),
              cosim.Cycle("read", 5), cosim.compute(4, [3] * 8), cosim.compute2(6, [3] * 8),
              cosim.Cycle("write", 5, 0x0F), cosim.compute(5, [3] * 8)]
    results = cosim.expected(cycles)
    assert results[2] == results[3] == results[5] == ("error", 1)
    assert results[4] == ("macv", 24)
    assert results[7] == ("macv", 12)


def test_even_row_write_keeps_the_odd_row_flag():
    # pair 0 of threes, then row 0 rewritten in 1-bit mode: row 1 still holds 0x00
    cycles = [cosim.write2(0, [3] * 8), cosim.write2(0, [3] * 8), cosim.Cycle("write", 0, 0xA5),
              cosim.compute(1, [3] * 8), cosim.Cycle("read", 1), cosim.compute2(0, [3] * 8),
              cosim.Cycle("write", 1, 0x0F), cosim.compute(1, [3] * 8), cosim.compute2(1, [3] * 8)]
    results = cosim.expected(cycles)
    assert results[3] == results[4] == results[8] == ("error", 1)
    assert results[5] == ("macv", 60)
    assert results[7] == ("macv", 12)


def test_written_rows_start_at_their_complement():
    weights = cosim.start_weights(cosim.sequence())
    assert weights[0] == 0x00
    assert weights[1] == 0xA5
    assert weights[6] == 0xC3
    assert weights[10] == 0x80
    assert weights[11] == 0xFF


def test_sequence_has_every_mode_change_that_races():
    modes = [cycle.mode for cycle in cosim.sequence()]
    pairs = set(zip(modes, modes[1:]))
    assert {("write", "compute"), ("compute", "read"), ("read", "compute")} <= pairs
    assert modes[0] == "idle" and modes[-1] == "idle"


def test_sequence_has_two_bit_commands_and_every_macv_bit():
    cycles = cosim.sequence()
    assert any(cycle.mode == "write" and cycle.wb2 for cycle in cycles)
    assert any(cycle.two_bit for cycle in cycles)
    values = [value for kind, value in cosim.expected(cycles).values() if kind == "macv"]
    for bit in range(7):
        assert any(value >> bit & 1 for value in values) and any(not value >> bit & 1 for value in values)


def test_deck_runs_past_the_last_capture():
    tran = re.search(r"^\.tran\s+\S+\s+([0-9.]+)n\b", cosim.DECK.read_text(), re.M)
    assert tran, "the deck has no .tran line in ns"
    last_capture_ns = pattern.edge_ns(len(cosim.sequence()) - 1) + pattern.PERIOD_NS / 2
    assert last_capture_ns < float(tran[1]) < last_capture_ns + pattern.PERIOD_NS


def test_command_word_places_each_field():
    word = cosim.command_word(cosim.compute(5, [3, 0, 0, 0, 0, 0, 0, 2]))
    assert word >> 39 == 1
    assert (word >> 37) & 3 == 3
    assert (word >> 36) & 1 == 0
    assert (word >> 32) & 15 == 5
    assert word & 0xFFFF == 0b1000000000000011
    write = cosim.command_word(cosim.Cycle("write", 9, 0x81))
    assert (write >> 37) & 3 == 1 and (write >> 16) & 0xFFFF == 0x81 and write & 0xFFFF == 0
    pair = cosim.command_word(cosim.write2(9, [2, 0, 0, 0, 0, 0, 0, 1]))
    assert (pair >> 36) & 1 == 1 and (pair >> 32) & 15 == 9 and (pair >> 16) & 0xFFFF == 0x4002
    assert (cosim.command_word(cosim.compute2(4, [1] * 8)) >> 36) & 1 == 1
    assert cosim.command_word(cosim.Cycle("idle")) == 0


def test_clean_run_has_no_wrong_result():
    captures, end = cosim.parse(run_log())
    assert end == 20
    assert cosim.judge(captures, end, cosim.sequence()) == {"wrong_macv": 0, "wrong_reads": 0, "wrong_errors": 0}


def test_wrong_missing_and_unknown_captures_count():
    text = run_log().replace("cycle 4 macv 6", "cycle 4 macv 7").replace("cycle 9 macv 8", "cycle 9 macv x")
    text = text.replace("cosim capture cycle 7 q 90\n", "")
    captures, end = cosim.parse(text)
    assert cosim.judge(captures, end, cosim.sequence()) == {"wrong_macv": 2, "wrong_reads": 1, "wrong_errors": 0}


def test_two_bit_results_and_errors_are_judged():
    text = run_log().replace("cycle 14 macv 69", "cycle 14 macv 34").replace("cycle 16 q 49151", "cycle 16 q 32767")
    text = text.replace("cosim capture cycle 17 error 1\n", "cosim capture cycle 17 macv 0\n")
    captures, end = cosim.parse(text)
    assert cosim.judge(captures, end, cosim.sequence()) == {"wrong_macv": 2, "wrong_reads": 1, "wrong_errors": 1}


def test_capture_in_the_wrong_cycle_counts_twice():
    text = run_log().replace("cycle 2 macv 24", "cycle 3 macv 24")
    captures, end = cosim.parse(text)
    assert cosim.judge(captures, end, cosim.sequence())["wrong_macv"] == 2


def test_run_without_its_end_fails():
    text = run_log().replace("cosim end cycle 20\n", "")
    captures, end = cosim.parse(text)
    with pytest.raises(cosim.CosimError, match="did not run through"):
        cosim.judge(captures, end, cosim.sequence())


def test_run_ending_early_fails():
    captures, end = cosim.parse(run_log().replace("cosim end cycle 20", "cosim end cycle 7"))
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
    assert "wrong_macv = 0" in output and "wrong_reads = 0" in output and "wrong_errors = 0" in output


def test_generated_files_are_current():
    assert cosim.COMMANDS.read_text() == cosim.commands_text(cosim.sequence())
    assert cosim.STATES.read_text() == cosim.states_text(cosim.sequence())
