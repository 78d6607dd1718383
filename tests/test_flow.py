"""Tests of the flow readout."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import pytest

from measure import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def timing_text(**changes):
    """The slow corner's log with some figures replaced."""
    lines = []
    for line in case("timing_slow.log").splitlines():
        key = line.split(" ")[0]
        lines.append(f"{key} {changes[key]}" if key in changes else line)
    return "\n".join(lines) + "\n"


# timing log
def test_timing_known_answer():
    timing = flow.parse_timing(case("timing_slow.log"))
    assert timing["setup_slack"] == pytest.approx(0.038)
    assert timing["hold_slack"] == pytest.approx(0.2817)
    assert all(timing[key] == 0 for key in flow.COUNT_KEYS)


def test_timing_counts_every_kind():
    text = timing_text(setup_violations=3, hold_violations=2, slew_violations=1,
                       capacitance_violations=4, fanout_violations=5)
    violations, _ = flow.corner_summary(flow.parse_timing(text))
    assert violations == 15


def test_timing_worst_is_setup_when_setup_is_lower():
    timing = flow.parse_timing(timing_text(setup_slack="-0.1200", hold_slack="0.3000"))
    assert flow.corner_summary(timing)[1] == pytest.approx(-0.12)


def test_timing_worst_is_hold_when_hold_is_lower():
    timing = flow.parse_timing(timing_text(setup_slack="0.3000", hold_slack="-0.0500"))
    assert flow.corner_summary(timing)[1] == pytest.approx(-0.05)


def test_timing_missing_figure_fails():
    text = "\n".join(line for line in case("timing_slow.log").splitlines() if not line.startswith("hold_slack"))
    with pytest.raises(flow.FlowError, match="hold_slack"):
        flow.parse_timing(text)


def test_timing_repeated_figure_fails():
    with pytest.raises(flow.FlowError, match="setup_slack"):
        flow.parse_timing(case("timing_slow.log") + "setup_slack 1.0\n")


def test_timing_garbled_figure_fails():
    with pytest.raises(flow.FlowError, match="fanout_violations"):
        flow.parse_timing(timing_text(fanout_violations="many"))


def test_timing_infinite_slack_fails():
    with pytest.raises(flow.FlowError, match="setup_slack"):
        flow.parse_timing(timing_text(setup_slack="1e30"))


def test_timing_empty_log_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_timing("")


# routing
def test_routing_clean():
    assert flow.routing_violations(case("route_clean.json"), "") == 0


def test_routing_counts_drc_and_antenna():
    assert flow.routing_violations(case("route_dirty.json"), case("route_dirty.rpt")) == 3


def test_routing_report_disagreeing_fails():
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.routing_violations(case("route_dirty.json"), "")


def test_routing_missing_metric_fails():
    text = case("route_clean.json").replace("detailedroute__route__drc_errors\"", "drc\"")
    with pytest.raises(flow.FlowError, match="drc_errors"):
        flow.routing_violations(text, "")


def test_routing_garbled_metrics_fail():
    with pytest.raises(flow.FlowError, match="JSON"):
        flow.routing_violations(case("route_clean.json")[:40], "")


# parasitics
SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "ovecim_ctrl"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*D_NET n1 0.003
*CAP
1 n1 0.001
2 n1:1 0.002
*END

*D_NET n2 0.004
*CAP
1 n2 0.004
*END
"""


def test_spef_scaled_up_and_down():
    text = SPEF
    assert "*C_UNIT 1.12 PF\n" in flow.scaled_spef(text, 1.12)
    assert "*C_UNIT 0.88 PF\n" in flow.scaled_spef(text, 0.88)
    assert flow.scaled_spef(text, 1.12).count("*D_NET") == text.count("*D_NET")


def test_spef_without_unit_fails():
    text = SPEF.replace("*C_UNIT 1 PF\n", "")
    with pytest.raises(flow.FlowError, match="C_UNIT"):
        flow.scaled_spef(text, 1.12)
