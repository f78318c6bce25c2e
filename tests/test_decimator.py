# ------------------------------------------------------------------------------
# test_decimator.py    Tests of the decimator's figures and flow reports
# ------------------------------------------------------------------------------

import re
import shutil

import pytest

from measure import MeasurementError, decimator
from conftest import CASES

SLACK = (CASES / "decimator_slack.rpt").read_text()
DRC   = (CASES / "decimator_route_drc.rpt").read_text()
LOG   = (CASES / "decimator_route.log").read_text()


def sections(text):
    return ["==== " + part for part in re.split(r"^==== ", text, flags=re.MULTILINE)[1:]]


# ------------------------------------------------------------------------------
# Testbench figures
# ------------------------------------------------------------------------------

def test_figures_read():
    text = "rail 0.600 V  density 0.14758\nfailures = 3\nchecks = 39676\n$finish called\n"
    assert decimator.parse_figures(text, ["failures", "checks"]) == {"failures": 3, "checks": 39676}


@pytest.mark.parametrize("text", [
    "checks = 12\n",
    "failures = x\nchecks = 12\n",
    "failures = -1\nchecks = 12\n",
    "failures = 0\nfailures = 0\nchecks = 12\n",
    "",
])
def test_missing_garbled_or_repeated_figure_fails(text):
    with pytest.raises(MeasurementError):
        decimator.parse_figures(text, ["failures", "checks"])


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

def test_violations_counted():
    assert decimator.route_violations(DRC, LOG) == 2


def test_empty_report_has_no_violations():
    assert decimator.route_violations("", LOG.replace("= 2.", "= 0.")) == 0


@pytest.mark.parametrize("report, log", [
    (DRC.replace("violation type:", "violation:", 1), LOG),
    (DRC, LOG.replace("Number of violations = 2.", "")),
    (DRC, LOG.replace("= 2.", "= 3.")),
    ("", LOG),
])
def test_garbled_or_disagreeing_routing_fails(report, log):
    with pytest.raises(MeasurementError):
        decimator.route_violations(report, log)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_slack_of_each_corner():
    slacks = decimator.corner_slacks(SLACK)
    assert slacks == {("slow", "max"): 48.05, ("slow", "min"): 0.32, ("fast", "max"): 52.14, ("fast", "min"): 0.10}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_corners_in_either_order(order):
    text = "".join(sections(SLACK)[::order])
    assert decimator.worst_slacks(decimator.corner_slacks(text)) == (48.05, 0.10)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_other_corner(order):
    swapped = SLACK.replace("slow", "corner_a").replace("fast", "slow").replace("corner_a", "fast")
    slacks = decimator.corner_slacks("".join(sections(swapped)[::order]))
    assert slacks[("fast", "max")] == 48.05 and slacks[("slow", "min")] == 0.10
    assert decimator.worst_slacks(slacks) == (48.05, 0.10)


def test_violated_slack_is_kept_negative():
    text = SLACK.replace("0.10   slack (MET)", "-0.21   slack (VIOLATED)")
    assert decimator.worst_slacks(decimator.corner_slacks(text)) == (48.05, -0.21)


@pytest.mark.parametrize("text", [
    SLACK.replace("48.05   slack (MET)", "48.x5   slack (MET)"),
    SLACK.replace("48.05   slack (MET)", "-48.05   slack (MET)"),
    SLACK.replace("==== fast min", "==== fast"),
    SLACK.replace("Corner: fast", "Corner: slow", 1),
    "timing report\n" + SLACK,
    SLACK + "==== fast min\n         1.00   slack (MET)\n",
    "".join(section for section in sections(SLACK) if not section.startswith("==== fast min")),
    re.sub(r".*slack \(MET\)\n", "", SLACK),
    "",
])
def test_garbled_or_missing_slack_fails(text):
    with pytest.raises(MeasurementError):
        decimator.worst_slacks(decimator.corner_slacks(text))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_reset_bench_runs(tmp_path, monkeypatch):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus Verilog is not installed")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    output, figures = decimator.simulate("reset")
    assert figures["unknown_outputs"] == 0 and figures["valid_words"] > 0
    assert (tmp_path / "simulation.log").is_file()


@pytest.mark.parametrize("status", [0, 1])
def test_flow_without_reports_fails(tmp_path, monkeypatch, status):
    script = tmp_path / "flow.sh"
    script.write_text(f"#!/bin/sh\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(decimator, "FLOW", str(script))
    with pytest.raises(MeasurementError):
        decimator.flow()


def test_unknown_mode_fails():
    with pytest.raises(MeasurementError):
        decimator.main(["decimator", "timing"])
