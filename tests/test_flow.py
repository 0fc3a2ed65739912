# ==============================================================================
# test_flow.py -- the flow bench's report readers
# ==============================================================================

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def report(tmp_path, text):
    path = tmp_path / "6_corners.rpt"
    path.write_text(text)
    return path


def test_each_corner_keeps_its_own_setup_and_hold(tmp_path):
    # unequal values in both orders of the corners
    for first, second in (("slow", "fast"), ("fast", "slow")):
        values = {"slow": ("1.2500", "-0.0300"), "fast": ("4.7500", "0.1200")}
        text = "".join(f"corner {c}\nworst slack max {values[c][0]}\nworst slack min {values[c][1]}\n"
                       for c in (first, second))
        slacks = flow.corner_slacks(report(tmp_path, text))
        assert slacks["slow"] == {"setup": 1.25, "hold": -0.03}
        assert slacks["fast"] == {"setup": 4.75, "hold": 0.12}


def test_a_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no corner report"):
        flow.corner_slacks(tmp_path / "none.rpt")
    with pytest.raises(flow.FlowError, match="no setup and hold slack at corner fast"):
        flow.corner_slacks(report(tmp_path, "corner slow\nworst slack max 1\nworst slack min 2\n"))
    with pytest.raises(flow.FlowError, match="no setup and hold slack at corner slow"):
        flow.corner_slacks(report(tmp_path, "corner slow\nworst slack max 1\n"
                                            "corner fast\nworst slack max 1\nworst slack min 2\n"))
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.corner_slacks(report(tmp_path, "corner slow\nworst slack max INF\n"))
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.corner_slacks(report(tmp_path, "worst slack max 1.0\n"))
    with pytest.raises(flow.FlowError, match="two setup"):
        flow.corner_slacks(report(tmp_path, "corner slow\nworst slack max 1\nworst slack max 2\n"))
    with pytest.raises(flow.FlowError, match="twice"):
        flow.corner_slacks(report(tmp_path, "corner slow\ncorner slow\n"))


def test_violations_add_drc_errors_and_antenna_nets(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 3,
                                "detailedroute__antenna__violating__nets": 2,
                                "detailedroute__route__wirelength": 9000}))
    total, counts = flow.route_violations(path)
    assert total == 5
    assert counts["detailedroute__route__drc_errors"] == 3


def test_missing_or_garbled_route_metrics_fail(tmp_path):
    path = tmp_path / "5_2_route.json"
    with pytest.raises(flow.FlowError, match="no detailed-route metrics"):
        flow.route_violations(path)
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.route_violations(path)
    path.write_text(json.dumps({"detailedroute__route__drc_errors": "0",
                                "detailedroute__antenna__violating__nets": 0}))
    with pytest.raises(flow.FlowError, match="drc_errors"):
        flow.route_violations(path)
    path.write_text("{")
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.route_violations(path)
