"""Controller flow and timing."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "ovecim_ctrl"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# The kit's extraction rules are nominal. Capacitance is scaled by the spread
# of its max and min rule sets, as sign-off does for a block.
CAPACITANCE_SCALE = {"slow": 1.12, "fast": 0.88}

TIMING_KEYS = ("setup_slack", "hold_slack", "setup_violations", "hold_violations",
               "slew_violations", "capacitance_violations", "fanout_violations")
COUNT_KEYS = TIMING_KEYS[2:]
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(RuntimeError):
    pass


def run(command, log, env, cwd=None):
    """Run a tool with its output in a log, and fail with the log's end."""
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")


def routing_violations(metrics_text, drc_report_text):
    """Routing DRC errors and antenna-violating nets after detailed routing."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    total = 0
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics hold no count {key}")
        total += value

    # the router's report must agree with its own count
    listed = len(re.findall(r"^\s*violation type:", drc_report_text, re.M))
    if listed != metrics[ROUTE_METRICS[0]]:
        raise FlowError(f"the DRC report lists {listed} violations, the metrics {metrics[ROUTE_METRICS[0]]}")
    return total


def scaled_spef(text, scale):
    """The SPEF with every capacitance multiplied by scale."""
    unit = re.search(r"^\*C_UNIT\s+([0-9.eE+-]+)\s+(\w+)\s*$", text, re.M)
    if not unit or "*D_NET" not in text:
        raise FlowError("parasitics hold no *C_UNIT line or no net")
    value = float(unit.group(1)) * scale
    return text[:unit.start()] + f"*C_UNIT {value:g} {unit.group(2)}" + text[unit.end():]


def parse_timing(text):
    """The figures that timing.tcl prints, each exactly once."""
    found = {}
    for key in TIMING_KEYS:
        lines = re.findall(rf"^{key} (\S+)\s*$", text, re.M)
        if len(lines) != 1:
            raise FlowError(f"timing printed {key} {len(lines)} times")
        try:
            value = float(lines[0]) if key in ("setup_slack", "hold_slack") else int(lines[0])
        except ValueError:
            raise FlowError(f"timing printed {key} as {lines[0]!r}") from None
        if value != value or abs(value) > 1e6:
            raise FlowError(f"timing printed {key} as {lines[0]!r}, which is no finite figure")
        found[key] = value
    return found


def corner_summary(timing):
    """Violations and worst slack at one corner."""
    violations = sum(timing[key] for key in COUNT_KEYS)
    return violations, min(timing["setup_slack"], timing["hold_slack"])


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not Path(flow_home, "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home or 'unset'}) holds no OpenROAD-flow-scripts Makefile")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")
    platform = Path(flow_home, "platforms", PLATFORM)
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="1")

    # run the stock flow from RTL to the final layout
    # The flow's lvs target fails as installed, so the run stops at finish.
    print(f"flow: synthesis to final layout in {orfs}", flush=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={orfs}",
         "NUM_CORES=1", "finish"], work / "make.log", env)
    variant = Path(PLATFORM, DESIGN, "base")
    results = orfs / "results" / variant
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path}")

    # count routing violations
    metrics = orfs / "logs" / variant / "5_2_route.json"
    report = orfs / "reports" / variant / "5_route_drc.rpt"
    if not metrics.is_file() or not report.is_file():
        raise FlowError(f"the flow wrote no {metrics.name} or no {report.name}")
    routing = routing_violations(metrics.read_text(), report.read_text(errors="replace"))
    print(f"flow: {routing} routing violations", flush=True)

    # time each corner in its own session
    figures = {"routing_violations": routing}
    violations = routing
    for corner, liberty in LIBERTY.items():
        print(f"flow: timing at {corner}", flush=True)
        corner_spef = work / f"{corner}.spef"
        corner_spef.write_text(scaled_spef(spef.read_text(), CAPACITANCE_SCALE[corner]))
        log = work / f"timing_{corner}.log"
        corner_env = dict(env, OVECIM_LIB=str(platform / "lib" / liberty), OVECIM_ODB=str(odb),
                          OVECIM_SPEF=str(corner_spef), OVECIM_SDC=str(FLOW / "constraint.sdc"))
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "timing.tcl")], log, corner_env,
            cwd=work)
        timing = parse_timing(log.read_text(errors="replace"))
        count, slack = corner_summary(timing)
        violations += count
        figures[f"setup_slack_{corner}_ns"] = timing["setup_slack"]
        figures[f"hold_slack_{corner}_ns"] = timing["hold_slack"]
        figures[f"slack_{corner}_ns"] = slack
        print(f"flow: {count} timing violations at {corner}", flush=True)

    # print the figures
    figures["violations"] = violations
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
