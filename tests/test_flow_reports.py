"""Tests of the flow's and the logic power's report readers (flow/)."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import flow_report  # noqa: E402
import power_lib  # noqa: E402
import power_report  # noqa: E402


# ---- route violations

def route(case):
    return flow_report.route_violations(
        CASES / case / "5_route_drc.rpt", CASES / case / "5_2_route.log")


def test_clean_route_counts_none():
    assert route("route_clean") == 0


def test_violations_are_counted():
    assert route("route_two") == 2


def test_report_and_log_must_agree():
    with pytest.raises(flow_report.ReportError):
        route("route_mismatch")


def test_missing_drc_report_fails(tmp_path):
    shutil.copy(CASES / "route_clean" / "5_2_route.log", tmp_path)
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(tmp_path / "5_route_drc.rpt",
                                     tmp_path / "5_2_route.log")


# ---- slack

def summary(name):
    return flow_report.summary((CASES / name).read_text())


@pytest.mark.parametrize("name", ["summary_setup_worse.txt", "summary_hold_worse.txt"])
def test_worst_slack_is_the_lower_in_either_order(name):
    figures = summary(name)
    assert figures["slack_ns"] == pytest.approx(-0.031, abs=1e-6)
    assert max(figures["setup_slack_ns"], figures["hold_slack_ns"]) == pytest.approx(0.12)


def test_slack_keeps_its_sign_and_unit():
    figures = summary("summary_setup_worse.txt")
    assert figures["setup_slack_ns"] == pytest.approx(-0.031, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.12, abs=1e-6)


def test_latch_arrival_and_size():
    figures = summary("summary_setup_worse.txt")
    assert figures["latch_delay_min_ns"] == pytest.approx(0.7394)
    assert figures["latch_delay_ns"] == pytest.approx(0.8180)
    assert figures["latch_high_ns"] == pytest.approx(3.8051 - 0.8180)
    assert figures["cells"] == 387
    assert figures["area_um2"] == pytest.approx(5471.9)


@pytest.mark.parametrize("name", ["summary_garbled.txt", "summary_no_path.txt",
                                  "summary_no_latch.txt", "summary_no_fall.txt"])
def test_bad_summary_fails(name):
    with pytest.raises(flow_report.ReportError):
        summary(name)


# ---- clock-to-output delays

def checks(name):
    return flow_report.load_checks(CASES / name)


@pytest.mark.parametrize("name", ["outputs_max.json", "outputs_max_reversed.json"])
def test_latest_b_is_picked_in_either_order(name):
    delays = flow_report.output_delays(checks(name), "max")
    assert delays["b"] == pytest.approx(1.2)
    assert delays["rst_top"] == pytest.approx(0.875)
    assert delays["arm_n"] == pytest.approx(0.775)


@pytest.mark.parametrize("name", ["outputs_max.json", "outputs_max_reversed.json"])
def test_earliest_b_is_picked_in_either_order(name):
    delays = flow_report.output_delays(checks(name), "min")
    assert delays["b"] == pytest.approx(1.0)


def test_delay_counts_from_the_launching_edge():
    # the fall edge at 3.125 ns is taken off, not the rising one at 0
    delays = flow_report.output_delays(checks("outputs_max.json"), "max")
    assert delays["arm_n"] < 3.125


@pytest.mark.parametrize("name", ["outputs_no_arm_n.json", "outputs_not_from_clk.json",
                                  "outputs_truncated.json"])
def test_bad_path_report_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.output_delays(checks(name), "max")


def test_missing_path_report_fails():
    with pytest.raises(flow_report.ReportError):
        checks("outputs_none.json")


def test_cmp_slack_is_the_worst_path():
    assert flow_report.cmp_slack_ns(checks("cmp_max.json")) == pytest.approx(0.135)


def test_cmp_slack_needs_a_cmp_path():
    with pytest.raises(flow_report.ReportError):
        flow_report.cmp_slack_ns(checks("outputs_max.json"))


# ---- logic power

def test_power_report_known_answer():
    table = power_report.parse_power((CASES / "power_known.rpt").read_text())
    figures = dict(power_report.figures(table))
    assert figures["logic_uw"] == pytest.approx(464.6162, rel=1e-5)
    assert figures["internal_uw"] == pytest.approx(314.6447, rel=1e-5)
    assert figures["switching_uw"] == pytest.approx(149.9181, rel=1e-5)
    assert figures["leakage_uw"] == pytest.approx(0.05334287, rel=1e-5)
    assert figures["clock_uw"] == pytest.approx(206.6175, rel=1e-5)
    assert figures["clock_share"] == pytest.approx(206.6175 / 464.6162, rel=1e-5)


@pytest.mark.parametrize("name", ["power_no_total.rpt", "power_parts_wrong.rpt"])
def test_bad_power_report_fails(name):
    with pytest.raises(power_report.ReportError):
        power_report.parse_power((CASES / name).read_text())


def test_power_needs_every_hit_converted(capsys):
    report = str(CASES / "power_known.rpt")
    assert power_report.main(["power_report.py", report, "24", "24"]) == 0
    assert "logic_uw = 464.6" in capsys.readouterr().out
    assert power_report.main(["power_report.py", report, "23", "24"]) == 1
    assert capsys.readouterr().out == ""


def test_missing_power_report_prints_nothing(capsys):
    missing = str(CASES / "power_none.rpt")
    assert power_report.main(["power_report.py", missing, "24", "24"]) == 1
    assert capsys.readouterr().out == ""


# ---- the Liberty copy for power

def test_state_groups_replace_the_default():
    text, dropped = power_lib.strip_defaults((CASES / "state_power.lib").read_text())
    assert dropped == 2
    # the clock pin keeps its two states, the select pin its one
    assert text.count('when : "(D * Q)"') == 1
    assert text.count('when : "(!D * !Q)"') == 1
    assert '"0.0207"' not in text
    assert '"0.0021"' not in text


def test_lone_defaults_and_output_arcs_stay():
    text, _ = power_lib.strip_defaults((CASES / "state_power.lib").read_text())
    assert '"0.0013"' in text     # D: no state groups
    assert '"0.025"' in text      # Q from CLK
    assert '"0.005"' in text      # X from S, weighed by OpenSTA


def test_garbled_liberty_fails():
    text = (CASES / "state_power.lib").read_text()
    with pytest.raises(ValueError):
        power_lib.strip_defaults(text[: len(text) // 2])
    with pytest.raises(ValueError):
        power_lib.strip_defaults("cell (x) { }")


# ---- constraints that reach every port

def test_latch_alone_may_be_unconstrained():
    flow_report.check_setup((CASES / "check_setup_latch.txt").read_text())
    flow_report.check_setup("")


@pytest.mark.parametrize("name", ["check_setup_new_port.txt", "check_setup_other.txt"])
def test_any_other_warning_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.check_setup((CASES / name).read_text())


def test_b_slack_is_the_worst_bit_in_either_order():
    for name in ("outputs_max.json", "outputs_max_reversed.json"):
        assert flow_report.b_slack_ns(checks(name)) == pytest.approx(-0.025)
