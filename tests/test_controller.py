"""Tests of the controller steps"""

import subprocess
from pathlib import Path

import pytest

from measure import controller

BENCH_LOG = """VCD info: nothing dumped
refusals = 193
checks = 8207
failures = 2
tb_ovecim_ctrl.sv:210: $finish called at 4440000 (1ps)
"""


def test_figures_are_read_by_name():
    assert controller.figures(BENCH_LOG, ["checks", "failures", "refusals"]) == \
        {"checks": 8207, "failures": 2, "refusals": 193}


def test_missing_figure_fails():
    with pytest.raises(controller.ControllerError, match="failures"):
        controller.figures("checks = 10\n", ["checks", "failures"])


def test_figure_printed_twice_fails():
    with pytest.raises(controller.ControllerError, match="twice"):
        controller.figures(BENCH_LOG + "failures = 0\n", ["checks", "failures"])


def test_garbled_figure_is_not_read():
    with pytest.raises(controller.ControllerError):
        controller.figures("checks = 10\nfailures = x\n", ["checks", "failures"])


def test_fatal_and_error_messages_fail():
    controller.finished(BENCH_LOG)
    with pytest.raises(controller.ControllerError, match="FATAL"):
        controller.finished("FATAL: tb.sv:12: model parameters missing\n")
    with pytest.raises(controller.ControllerError, match="ERROR"):
        controller.finished("ERROR: tb.sv:3: bad value\n")


def test_missing_source_fails(tmp_path):
    with pytest.raises(controller.ControllerError, match="missing"):
        controller.simulate("tb", [tmp_path / "absent.sv"], tmp_path)


def test_compile_error_fails(tmp_path, monkeypatch):
    source = tmp_path / "tb.sv"
    source.write_text("module tb;\n")

    def failing(command, **options):
        return subprocess.CompletedProcess(command, 2, "", "tb.sv:2: syntax error")

    monkeypatch.setattr(controller.subprocess, "run", failing)
    with pytest.raises(controller.ControllerError, match="syntax error"):
        controller.simulate("tb", [source], tmp_path / "run")


def test_nonzero_vvp_exit_fails(tmp_path, monkeypatch):
    source = tmp_path / "tb.sv"
    source.write_text("module tb;\nendmodule\n")

    def fake(command, **options):
        if command[0] == "iverilog":
            Path(command[command.index("-o") + 1]).write_text("image")
            return subprocess.CompletedProcess(command, 0, "", "")
        return subprocess.CompletedProcess(command, 1, "checks = 4\nfailures = 0\n", "FATAL: stop\n")

    monkeypatch.setattr(controller.subprocess, "run", fake)
    with pytest.raises(controller.ControllerError, match="exited with 1"):
        controller.simulate("tb", [source], tmp_path / "run")


def test_bench_without_checks_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(controller, "simulate",
                        lambda *arguments, **options: "checks = 0\nfailures = 0\nrefusals = 4\n")
    with pytest.raises(controller.ControllerError, match="no check"):
        controller.bench(tmp_path)


def test_bench_without_refusals_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(controller, "simulate",
                        lambda *arguments, **options: "checks = 90\nfailures = 0\nrefusals = 0\n")
    with pytest.raises(controller.ControllerError, match="error flag"):
        controller.bench(tmp_path)


def test_bench_without_refusal_count_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(controller, "simulate", lambda *arguments, **options: "checks = 90\nfailures = 0\n")
    with pytest.raises(controller.ControllerError, match="refusals"):
        controller.bench(tmp_path)


def test_bench_reports_both_testbenches(tmp_path, monkeypatch):
    logs = iter(["checks = 120\nfailures = 3\nrefusals = 7\n", "checks = 80\nunknown_outputs = 1\n"])
    monkeypatch.setattr(controller, "simulate", lambda *arguments, **options: next(logs))
    assert controller.bench(tmp_path) == {"failures": 3, "checks": 120, "refusals": 7, "unknown_outputs": 1}


def test_missing_model_parameters_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(controller, "PARAMS", tmp_path / "absent.params")
    with pytest.raises(controller.ControllerError, match="absent.params"):
        controller.bench(tmp_path)


def test_committed_model_parameters_are_accepted():
    controller.check_params(controller.PARAMS)


def test_parameters_of_another_corner_fail(tmp_path):
    path = tmp_path / "slow.params"
    path.write_text(controller.PARAMS.read_text().replace("parameters at typical", "parameters at slow"))
    with pytest.raises(controller.ControllerError, match="at typical"):
        controller.check_params(path)


@pytest.mark.parametrize("change", [("buffer_ns", "buffer_time_ns"), ("\nhfmc_ns 0.", "\nhfmc_ns x0.")])
def test_incomplete_or_garbled_parameters_fail(tmp_path, change):
    path = tmp_path / "typical.params"
    path.write_text(controller.PARAMS.read_text().replace(*change))
    with pytest.raises(controller.ControllerError):
        controller.check_params(path)
