"""Known answers for the flow script's reading of the router's and the timer's reports."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import logic_flow  # noqa: E402
from logic_flow import Failed  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SLACK_LOG = CASES / "logic_slack_slow.log"
ROUTE_LOG = CASES / "logic_route.log"
ROUTE_JSON = CASES / "logic_route.json"


def slack_lines(corner, **values):
    return "".join(f"slack {corner} {check} {value}\n" for check, value in values.items())


def with_line(text, old, new):
    assert old in text
    return text.replace(old, new)


# Slack

def test_slack_of_the_recorded_log():
    slacks = logic_flow.corner_slacks(SLACK_LOG.read_text(), "slow", SLACK_LOG)
    assert slacks == {"setup": pytest.approx(1.3689), "hold": pytest.approx(0.4015),
                      "recovery": pytest.approx(18.81), "removal": pytest.approx(0.3870)}
    assert logic_flow.worst_slack(slacks) == ("removal", pytest.approx(0.3870))


def test_worst_slack_whichever_comes_first():
    first = slack_lines("slow", setup="-0.2500", hold="0.3000", recovery="4.0000", removal="0.9000")
    last = slack_lines("slow", removal="0.9000", recovery="4.0000", hold="0.3000", setup="-0.2500")
    for text in (first, last):
        slacks = logic_flow.corner_slacks(text, "slow", "case")
        assert logic_flow.worst_slack(slacks) == ("setup", -0.25)
    first = slack_lines("slow", setup="0.3000", hold="-0.2500", recovery="4.0000", removal="0.9000")
    last = slack_lines("slow", removal="0.9000", recovery="4.0000", hold="-0.2500", setup="0.3000")
    for text in (first, last):
        slacks = logic_flow.corner_slacks(text, "slow", "case")
        assert logic_flow.worst_slack(slacks) == ("hold", -0.25)


def test_worst_of_recovery_and_removal_counts_too():
    text = slack_lines("fast", setup="3.0", hold="0.2", recovery="0.1", removal="-0.05")
    assert logic_flow.worst_slack(logic_flow.corner_slacks(text, "fast", "case")) == ("removal", -0.05)
    assert logic_flow.worst_slack({"removal": 2.0, "recovery": -1.0}) == ("recovery", -1.0)
    assert logic_flow.worst_slack({"recovery": -1.0, "removal": 2.0}) == ("recovery", -1.0)
    with pytest.raises(Failed):
        logic_flow.worst_slack({})


def test_the_other_corner_is_not_read():
    text = SLACK_LOG.read_text() + slack_lines("fast", setup="-9.0", hold="-9.0", recovery="-9.0", removal="-9.0")
    assert logic_flow.worst_slack(logic_flow.corner_slacks(text, "slow", "case"))[1] == pytest.approx(0.3870)
    with pytest.raises(Failed, match="no setup line for the fast"):
        logic_flow.corner_slacks(SLACK_LOG.read_text(), "fast", SLACK_LOG)


@pytest.mark.parametrize("check", ["setup", "hold", "recovery", "removal"])
def test_a_missing_or_untimed_check_fails(check):
    text = SLACK_LOG.read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"slack slow {check} "))
    with pytest.raises(Failed, match=f"no {check} line"):
        logic_flow.corner_slacks(with_line(text, line + "\n", ""), "slow", "case")
    with pytest.raises(Failed, match=f"no {check} path"):
        logic_flow.corner_slacks(with_line(text, line, f"slack slow {check} none"), "slow", "case")


def test_a_garbled_slack_line_fails():
    text = SLACK_LOG.read_text()
    line = "slack slow setup 1.3689"
    for garbled in ("slack slow setup 1.36x9", "slack slow setup", "slack slow setup 1.3689 ns",
                    "slack slow hold_time 14.3921", "slack slow setup nan"):
        with pytest.raises(Failed):
            logic_flow.corner_slacks(with_line(text, line, garbled), "slow", "case")
    with pytest.raises(Failed, match="two setup lines"):
        logic_flow.corner_slacks(text + line + "\n", "slow", "case")


def test_a_missing_slack_log_fails(tmp_path):
    with pytest.raises(Failed, match="missing timing log"):
        logic_flow.read_text(tmp_path / "slack_slow.log", "timing log")
    with pytest.raises(Failed, match="no setup line"):
        logic_flow.corner_slacks("", "slow", "empty log")


# Routing

def test_violations_of_the_recorded_run():
    assert logic_flow.route_violations(ROUTE_JSON, ROUTE_LOG) == 0


def test_violations_are_the_last_count_in_either_order(tmp_path):
    log = ROUTE_LOG.read_text()
    counts = [line for line in log.splitlines() if "DRT-0199" in line]
    assert len(counts) >= 2
    falling = "\n".join(f"[INFO DRT-0199]   Number of violations = {count}." for count in (37, 4, 2)) + "\n"
    rising = "\n".join(f"[INFO DRT-0199]   Number of violations = {count}." for count in (2, 4, 37)) + "\n"
    assert logic_flow.last_violation_count(falling, "case") == 2
    assert logic_flow.last_violation_count(rising, "case") == 37

    metrics = tmp_path / "route.json"
    routed = tmp_path / "route.log"
    routed.write_text(falling)
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 2}))
    assert logic_flow.route_violations(metrics, routed) == 2
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 37}))
    with pytest.raises(Failed, match="ends with 2 violations"):
        logic_flow.route_violations(metrics, routed)


def test_missing_or_garbled_route_reports_fail(tmp_path):
    with pytest.raises(Failed, match="missing router log"):
        logic_flow.route_violations(ROUTE_JSON, tmp_path / "5_2_route.log")
    with pytest.raises(Failed, match="missing metrics file"):
        logic_flow.route_violations(tmp_path / "5_2_route.json", ROUTE_LOG)

    silent = tmp_path / "silent.log"
    silent.write_text(with_line(ROUTE_LOG.read_text(), "DRT-0199", "DRT-0198"))
    with pytest.raises(Failed, match="no violation count"):
        logic_flow.route_violations(ROUTE_JSON, silent)

    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__wirelength": 1200}))
    with pytest.raises(Failed, match="no number for detailedroute__route__drc_errors"):
        logic_flow.route_violations(metrics, ROUTE_LOG)
    metrics.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(Failed, match="not JSON"):
        logic_flow.route_violations(metrics, ROUTE_LOG)
    metrics.write_text("[0]")
    with pytest.raises(Failed, match="no table"):
        logic_flow.route_violations(metrics, ROUTE_LOG)
