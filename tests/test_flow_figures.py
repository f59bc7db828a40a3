import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

from figures import flow_figures  # noqa: E402


def report(setup, hold, slew=0, capacitance=0, fanout=0, warnings=0, antennas=0):
    return "\n".join([
        "   4.00    4.00   clock CLK (fall edge)",
        f"setup_slack_ns {setup}",
        f"hold_slack_ns {hold}",
        f"max_slew_violations {slew}",
        f"max_capacitance_violations {capacitance}",
        f"max_fanout_violations {fanout}",
        f"setup_warnings {warnings}",
        "[INFO ANT-0002] Found 0 net violations.",
        f"antenna_violations {antennas}",
    ])


ROUTE = {"detailedroute__route__drc_errors__iter:0": 50, "detailedroute__route__drc_errors": 3}


# KNOWN ANSWERS

def test_sums_every_kind_of_violation():
    figures = flow_figures(ROUTE, "2\n", {
        "slow": report(0.5, 0.8, slew=1, warnings=1, antennas=4),
        "fast": report(2.9, 0.1, capacitance=2, fanout=1, antennas=4),
    })
    assert figures["routing"] == 3
    assert figures["layout"] == 2
    assert figures["antennas"] == 4
    assert figures["electrical"] == 5
    assert figures["violations"] == 14


def test_worst_slack_in_both_orders():
    for slow, fast in ((report(0.532, 0.785), report(2.897, 0.103)), (report(2.897, 0.103), report(0.532, 0.785))):
        figures = flow_figures(ROUTE, "0", {"slow": slow, "fast": fast})
        assert figures["setup_slack_ns"] == pytest.approx(0.532)
        assert figures["hold_slack_ns"] == pytest.approx(0.103)


def test_negative_slack_is_the_worst():
    figures = flow_figures(ROUTE, "0", {"slow": report(-0.25, 0.4), "fast": report(0.25, -0.04)})
    assert figures["setup_slack_ns"] == pytest.approx(-0.25)
    assert figures["hold_slack_ns"] == pytest.approx(-0.04)


# MISSING OR GARBLED INPUT

def test_missing_figure_fails():
    text = report(0.5, 0.1).replace("hold_slack_ns 0.1\n", "")
    with pytest.raises(ValueError, match="hold_slack_ns"):
        flow_figures(ROUTE, "0", {"slow": text})


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="setup_slack_ns"):
        flow_figures(ROUTE, "0", {"slow": report("nan?", 0.1)})


def test_slack_of_nan_fails():
    for setup, hold in (("nan", 0.1), (0.5, "NaN"), ("-nan", 0.1), ("inf", 0.1)):
        with pytest.raises(ValueError, match="finite"):
            flow_figures(ROUTE, "0", {"slow": report(setup, hold), "fast": report(2.9, 0.1)})


def test_untimed_design_fails():
    with pytest.raises(ValueError, match="no path was timed"):
        flow_figures(ROUTE, "0", {"slow": report("1000000000000000019884624838656.000", 0.1)})


def test_missing_routing_count_fails():
    with pytest.raises(ValueError, match="routing"):
        flow_figures({"detailedroute__route__drc_errors__iter:0": 0}, "0", {"slow": report(0.5, 0.1)})


def test_garbled_layout_count_fails():
    with pytest.raises(ValueError, match="layout"):
        flow_figures(ROUTE, "", {"slow": report(0.5, 0.1)})


def test_missing_report_file_fails(tmp_path):
    route = tmp_path / "route.json"
    route.write_text('{"detailedroute__route__drc_errors": 0}')
    count = tmp_path / "count.rpt"
    count.write_text("0\n")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "figures.py"), str(route), str(count),
                             f"slow={tmp_path / 'absent.log'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "violations =" not in result.stdout
