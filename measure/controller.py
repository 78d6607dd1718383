"""Controller testbenches in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import model

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "ovecim_ctrl.sv"
MODEL = ROOT / "model" / "ovecim_model.sv"
PARAMS = ROOT / "model" / "typical.params"
BENCH = ROOT / "benches" / "ctrl" / "tb_ovecim_ctrl.sv"
RESET = ROOT / "benches" / "ctrl" / "tb_ovecim_ctrl_reset.sv"
SCRATCH = ROOT / "build" / "controller"
MINUTES = 5
FIGURE = re.compile(r"^(\w+) = (-?\d+)\s*$")


class ControllerError(RuntimeError):
    pass


def figures(text, names):
    """The named integer figures of a testbench log; each must be printed exactly once."""
    found = {}
    for line in text.splitlines():
        if match := FIGURE.match(line.strip()):
            if match[1] in found:
                raise ControllerError(f"{match[1]} is printed twice")
            found[match[1]] = int(match[2])
    absent = [name for name in names if name not in found]
    if absent:
        raise ControllerError(f"the testbench printed no {', '.join(absent)} line, so it did not run through")
    return {name: found[name] for name in names}


def finished(text):
    """Fail on the messages of Icarus that mean the run was cut short or went wrong."""
    for line in text.splitlines():
        if re.match(r"^\s*(FATAL|ERROR)\b", line) or "$fatal" in line or re.search(r"\berror:", line, re.I):
            raise ControllerError(f"the testbench stopped with: {line.strip()}")


def simulate(name, sources, folder, defines=()):
    """Compile with iverilog -g2012 and run vvp in the folder; the log text."""
    for source in sources:
        if not Path(source).is_file():
            raise ControllerError(f"{source} is missing")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", name, "-o", str(image), *(f"-D{define}" for define in defines), *map(str, sources)]
    print(f"compiling {name}", flush=True)
    try:
        built = subprocess.run(command, capture_output=True, text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise ControllerError("iverilog is not installed") from None
    if built.returncode != 0 or not image.exists():
        raise ControllerError(f"iverilog failed on {name}: {(built.stderr or built.stdout).strip()[:2000]}")
    print(f"running {name}", flush=True)
    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise ControllerError(f"{name} ran longer than {MINUTES} minutes") from None
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise ControllerError(f"vvp exited with {run.returncode} on {name}; see {folder / (name + '.log')}")
    finished(log)
    return log


def misses(log, prefix, limit=20):
    lines = [line for line in log.splitlines() if line.startswith(prefix)]
    for line in lines[:limit]:
        print(line)
    if len(lines) > limit:
        print(f"... and {len(lines) - limit} more")


def check_params(path):
    """Fail unless the model parameter file is complete and written by the model bench at typical.

    The model bench at typical compares its own values with this file (row model_params),
    so a complete typical file here is the one that the sign-off measured.
    """
    path = Path(path)
    try:
        values = model.read_params(path)
    except model.ModelError as error:
        raise ControllerError(str(error)) from None
    missing = [name for name in model.NAMES if name not in values]
    if missing:
        raise ControllerError(f"{path} has no {', '.join(missing)}")
    if not path.read_text().startswith("# OVECIM model parameters at typical "):
        raise ControllerError(f"{path} was not written by the model bench at typical")


def bench(folder):
    """Both testbenches; the figures of the controller bench."""
    check_params(PARAMS)
    log = simulate("tb_ovecim_ctrl", [BENCH, CONTROLLER, MODEL], folder, [f'MODEL_PARAMS="{PARAMS}"'])
    misses(log, "fail:")
    result = figures(log, ["checks", "failures", "refusals"])
    if result["checks"] <= 0:
        raise ControllerError("the self-checking bench made no check")
    if result["refusals"] <= 0:
        raise ControllerError("the self-checking bench refused no command, so the error flag went untested")

    log = simulate("tb_ovecim_ctrl_reset", [RESET, CONTROLLER], folder)
    misses(log, "unknown:")
    reset = figures(log, ["checks", "unknown_outputs"])
    if reset["checks"] <= 0:
        raise ControllerError("the reset test looked at no output")
    return {"failures": result["failures"], "checks": result["checks"], "refusals": result["refusals"],
            "unknown_outputs": reset["unknown_outputs"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the controller testbenches in Icarus and print their figures.")
    parser.add_argument("action", choices=["bench"])
    parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else SCRATCH
    try:
        result = bench(folder)
    except ControllerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
