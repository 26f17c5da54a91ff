import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import run_flow  # noqa: E402
from run_flow import ReportError  # noqa: E402

CORNER = """\
worst slack max 0.5293
worst slack min -0.0125
Startpoint: toggle
unrouted nets 3
max slew violations 2
max capacitance violations 0
Warning: There are 7 unconstrained endpoints.
unconstrained check done
"""

POWER = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.50e-04   1.04e-05   2.89e-08   2.61e-04  69.1%
Clock                  4.46e-05   3.44e-05   5.29e-09   7.90e-05  20.9%
----------------------------------------------------------------
Total                  3.09e-04   6.86e-05   6.04e-08   3.77e-04 100.0%
                          81.8%      18.2%       0.0%
"""

DRC = """\
violation type: Short
	srcs: net_a net_b
	bbox = ( 10.0, 20.0 ) - ( 10.2, 20.4 ) on Layer Metal2
violation type: Metal2.b
	srcs: net_c
	bbox = ( 11.0, 21.0 ) - ( 11.2, 21.4 ) on Layer Metal2
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def route_metrics(tmp_path, errors):
    return write(tmp_path, "5_2_route.json", json.dumps({"detailedroute__route__drc_errors": errors}))


def test_corner_report_known_answer(tmp_path):
    found = run_flow.corner_report(write(tmp_path, "corner.rpt", CORNER))
    assert found == {"setup": 0.5293, "hold": -0.0125, "unrouted": 3, "slew": 2, "capacitance": 0,
                     "unconstrained": 7}


def test_corner_report_no_unconstrained_endpoints(tmp_path):
    text = CORNER.replace("Warning: There are 7 unconstrained endpoints.\n", "")
    assert run_flow.corner_report(write(tmp_path, "corner.rpt", text))["unconstrained"] == 0


@pytest.mark.parametrize("text", [
    CORNER.replace("worst slack min -0.0125\n", ""),
    CORNER.replace("-0.0125", "nan"),
    CORNER + "worst slack max 0.1\n",
    CORNER.replace("unrouted nets 3", "unrouted nets"),
    CORNER.replace("max slew violations 2\n", ""),
    CORNER.replace("max capacitance violations 0", "max capacitance violations x"),
    CORNER.replace("unconstrained check done\n", ""),
    CORNER + "Warning: There are 2 unconstrained endpoints.\n",
    "",
])
def test_corner_report_garbled_fails(tmp_path, text):
    with pytest.raises(ReportError):
        run_flow.corner_report(write(tmp_path, "corner.rpt", text))


def test_missing_reports_fail(tmp_path):
    missing = str(tmp_path / "none")
    with pytest.raises(ReportError):
        run_flow.corner_report(missing)
    with pytest.raises(ReportError):
        run_flow.metric(missing, "finish__timing__setup__ws")
    with pytest.raises(ReportError):
        run_flow.antenna_nets(missing)
    with pytest.raises(ReportError):
        run_flow.drc_count(missing, route_metrics(tmp_path, 0))
    with pytest.raises(ReportError):
        run_flow.total_power_mw(missing)


def test_metric_known_answer_and_garbled(tmp_path):
    path = write(tmp_path, "6_report.json", json.dumps({"finish__timing__hold__ws": -0.4998,
                                                         "text": "0.1", "flag": True}))
    assert run_flow.metric(path, "finish__timing__hold__ws") == -0.4998
    for key in ("finish__timing__setup__ws", "text", "flag"):
        with pytest.raises(ReportError):
            run_flow.metric(path, key)
    with pytest.raises(ReportError):
        run_flow.metric(write(tmp_path, "cut.json", '{"finish__timing__hold__ws": -0.4'), "x")


def test_worst_picked_in_both_orders():
    assert run_flow.worst(0.53, 1.42) == 0.53
    assert run_flow.worst(1.42, 0.53) == 0.53
    assert run_flow.worst(-0.2, 0.1, 0.3) == -0.2
    assert run_flow.worst(0.3, 0.1, -0.2) == -0.2
    with pytest.raises(ReportError):
        run_flow.worst()


def test_drc_count_known_answer(tmp_path):
    assert run_flow.drc_count(write(tmp_path, "drc.rpt", DRC), route_metrics(tmp_path, 2)) == 2
    assert run_flow.drc_count(write(tmp_path, "clean.rpt", ""), route_metrics(tmp_path, 0)) == 0


def test_drc_count_disagreeing_with_router_fails(tmp_path):
    with pytest.raises(ReportError):
        run_flow.drc_count(write(tmp_path, "drc.rpt", DRC), route_metrics(tmp_path, 0))
    with pytest.raises(ReportError):
        run_flow.drc_count(write(tmp_path, "clean.rpt", ""), route_metrics(tmp_path, 5))


def test_antenna_takes_last_check(tmp_path):
    log = ("[INFO ANT-0002] Found 4 net violations.\n"
           "[INFO ANT-0001] Found 6 pin violations.\n"
           "[INFO ANT-0002] Found 1 net violations.\n")
    assert run_flow.antenna_nets(write(tmp_path, "route.log", log)) == 1
    with pytest.raises(ReportError):
        run_flow.antenna_nets(write(tmp_path, "short.log", "[INFO DRT-0198] Complete.\n"))


def test_power_known_answer(tmp_path):
    assert run_flow.total_power_mw(write(tmp_path, "power.rpt", POWER)) == pytest.approx(0.377)


@pytest.mark.parametrize("text", [
    "",
    POWER.replace("3.77e-04 100.0%", "3.77e-02 100.0%"),
    POWER.replace("3.09e-04", "x"),
    POWER + POWER.split("\n")[6] + "\n",
])
def test_power_garbled_fails(tmp_path, text):
    with pytest.raises(ReportError):
        run_flow.total_power_mw(write(tmp_path, "power.rpt", text))
