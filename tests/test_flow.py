"""Known-answer tests of the flow script's readings."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

SLACK_REPORT = """Group                                  Slack
--------------------------------------------
asynchronous                           1.0834
clk                                    0.3706
"""


def power_report(total, internal=1.82e-05, switching=2.85e-06, leakage=3.60e-08):
    groups = {name: {"internal": 0.0, "switching": 0.0, "leakage": 0.0, "total": 0.0}
              for name in ("Sequential", "Combinational", "Clock", "Macro", "Pad")}
    groups["Total"] = {"internal": internal, "switching": switching, "leakage": leakage, "total": total}
    return json.dumps(groups)


# Route and finish metrics

def test_route_violations_reads_the_final_count():
    metrics = {"detailedroute__route__drc_errors__iter:0": 55, "detailedroute__route__drc_errors": 3}
    assert run_flow.route_violations(metrics) == 3


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors": "0"},
                                     {"detailedroute__route__drc_errors": 2.5},
                                     {"detailedroute__route__drc_errors": -1},
                                     {"detailedroute__route__drc_errors": None}])
def test_route_violations_fail_on_missing_or_garbled_metrics(metrics):
    with pytest.raises(FlowError):
        run_flow.route_violations(metrics)


def test_flow_slack_keeps_setup_and_hold_apart():
    metrics = {"finish__timing__setup__ws": 19.0001, "finish__timing__hold__ws": -0.125}
    assert run_flow.flow_slack(metrics) == (19.0001, -0.125)


@pytest.mark.parametrize("metrics", [{"finish__timing__setup__ws": 19.0},
                                     {"finish__timing__setup__ws": 19.0, "finish__timing__hold__ws": float("nan")},
                                     {"finish__timing__setup__ws": "19", "finish__timing__hold__ws": 0.1}])
def test_flow_slack_fails_on_missing_or_garbled_metrics(metrics):
    with pytest.raises(FlowError):
        run_flow.flow_slack(metrics)


def test_cell_count_reads_the_standard_cells():
    assert run_flow.cell_count({"finish__design__instance__count__stdcell": 193,
                                "finish__design__instance__count__class:fill_cell": 1963}) == 193


def test_cell_count_fails_on_an_empty_design():
    with pytest.raises(FlowError):
        run_flow.cell_count({"finish__design__instance__count__stdcell": 0})


# Slack reports

def test_worst_group_slack_takes_the_smallest_group():
    assert run_flow.worst_group_slack(SLACK_REPORT) == pytest.approx(0.3706)


def test_worst_group_slack_keeps_a_negative_sign():
    assert run_flow.worst_group_slack(SLACK_REPORT.replace("0.3706", "-0.3706")) == pytest.approx(-0.3706)


@pytest.mark.parametrize("text", ["", "No paths found.\n", SLACK_REPORT.splitlines()[0] + "\n",
                                  SLACK_REPORT.replace("0.3706", "INF"),
                                  SLACK_REPORT + "clk 0.1 (VIOLATED)\n",
                                  SLACK_REPORT.replace("Slack", "Delay")])
def test_worst_group_slack_fails_on_missing_or_garbled_reports(text):
    with pytest.raises(FlowError):
        run_flow.worst_group_slack(text)


# Power report

def test_idle_power_is_the_total_in_microwatts():
    assert run_flow.idle_power_uw(power_report(2.11e-05)) == pytest.approx(21.1)


@pytest.mark.parametrize("text", ["", "{", power_report(0.0), power_report(-2.11e-05),
                                  json.dumps({"Sequential": {"total": 1e-05}}), power_report("2.11e-05")])
def test_idle_power_fails_on_missing_zero_or_garbled_reports(text):
    with pytest.raises(FlowError):
        run_flow.idle_power_uw(text)


# Report sessions

def test_report_problems_catch_lost_parasitics_and_errors():
    log = ("read_spef 6_final.spef\n"
           "[WARNING STA-1650] 6_final.spef line 8429, net clkbuf_3_6__f_in_bus\\[0\\] not found.\n"
           "[ERROR STA-0562] unknown corner\n"
           "[INFO ODB-0227] LEF file: sg13g2_tech.lef\n")
    assert len(run_flow.report_problems(log)) == 2


def test_report_problems_pass_a_clean_session():
    assert run_flow.report_problems("OpenROAD 26Q2\n[INFO ODB-0131] Created 193 components\n") == []
