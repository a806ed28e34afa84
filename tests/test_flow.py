"""Known-answer tests of the flow script's reading of the router's log and the timing reports."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import run as flow  # noqa: E402


# router log

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 2009.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""


def test_violations_are_the_last_iteration():
    assert flow.router_violations(ROUTE_LOG) == 3


def test_violations_zero_read_as_zero():
    assert flow.router_violations(ROUTE_LOG.replace("= 3.", "= 0.")) == 0


def test_router_log_without_count_fails():
    text = "\n".join(line for line in ROUTE_LOG.splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError):
        flow.router_violations(text)


def test_unfinished_routing_fails():
    with pytest.raises(flow.FlowError):
        flow.router_violations(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))


def test_garbled_count_is_not_read():
    with pytest.raises(flow.FlowError):
        flow.router_violations(ROUTE_LOG.replace("DRT-0199", "DRT-0199x"))


def test_antennas_are_the_last_check():
    assert flow.antenna_violations(ROUTE_LOG) == 1


def test_router_log_without_antenna_check_fails():
    text = "\n".join(line for line in ROUTE_LOG.splitlines() if "ANT-0002" not in line)
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(text)


# timing reports

TIMING_LOG = """\
begin check_setup
end check_setup
worst slack max 1.2345
worst slack min -0.0500
Design area 81438 um^2 44% utilization.
figure die_width_um 430.5
figure die_height_um 428.0
"""


def test_timing_known_answer():
    figures = flow.timing_figures(TIMING_LOG)
    assert figures["setup_slack_ns"] == 1.2345
    assert figures["hold_slack_ns"] == -0.05
    assert figures["setup_check_warnings"] == 0
    assert figures["cell_area_um2"] == 81438
    assert figures["utilisation_pct"] == 44
    assert figures["die_width_um"] == 430.5


def test_setup_and_hold_are_not_swapped():
    figures = flow.timing_figures(TIMING_LOG.replace("max 1.2345", "max 2.0").replace("min -0.0500", "min 0.25"))
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (2.0, 0.25)


def test_check_setup_warnings_are_counted():
    text = TIMING_LOG.replace("begin check_setup\n",
                              "begin check_setup\nWarning: There is 1 input port missing set_input_delay.\n  rst_n\n")
    assert flow.timing_figures(text)["setup_check_warnings"] == 1


@pytest.mark.parametrize("line", ["worst slack max 1.2345\n", "worst slack min -0.0500\n",
                                  "Design area 81438 um^2 44% utilization.\n", "figure die_height_um 428.0\n",
                                  "begin check_setup\n"])
def test_missing_line_fails(line):
    with pytest.raises(flow.FlowError):
        flow.timing_figures(TIMING_LOG.replace(line, ""))


def test_slack_given_twice_fails():
    with pytest.raises(flow.FlowError):
        flow.timing_figures(TIMING_LOG + "worst slack max 0.5\n")


def test_garbled_figure_fails():
    with pytest.raises(flow.FlowError):
        flow.timing_figures(TIMING_LOG.replace("die_width_um 430.5", "die_width_um 430,5"))


def test_unreadable_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.timing_figures(TIMING_LOG.replace("max 1.2345", "max INF"))


# worst over the corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    values = {"slow": {"hold_slack_ns": 0.40}, "fast": {"hold_slack_ns": 0.12}}
    by_corner = {corner: values[corner] for corner in order}
    assert flow.worst(by_corner, "hold_slack_ns") == 0.12


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({}, "setup_slack_ns")
