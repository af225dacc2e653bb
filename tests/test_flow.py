"""Tests of the flow figures on reports of a real run and on edited copies."""

import json
import shutil
from pathlib import Path

import pytest

from reclatch import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def reports(directory, slow=(0.3126, 0.2295), fast=(1.6747, 0.1102), route=None, final=None):
    """Timing reports, route and final metrics in directory, from the run's cases."""
    directory = Path(directory)
    paths = {}
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        path = directory / f"timing_{corner}.rpt"
        path.write_text(f"worst slack max {setup:.4f}\nworst slack min {hold:.4f}\n")
        paths[corner] = path
    route_path = directory / "route.json"
    final_path = directory / "final.json"
    shutil.copy(CASES / "route.json", route_path)
    shutil.copy(CASES / "final.json", final_path)
    for path, changes in ((route_path, route), (final_path, final)):
        if changes:
            metrics = json.loads(path.read_text())
            metrics.update(changes)
            path.write_text(json.dumps(metrics))
    return paths, route_path, final_path


# Known answers

def test_run_cases():
    timing = {"slow": CASES / "timing_slow.rpt", "fast": CASES / "timing_fast.rpt"}
    values, notes = flow.figures(timing, CASES / "route.json", CASES / "final.json")
    assert values["setup_slack_ns"] == pytest.approx(0.3126, abs=1e-9)
    assert values["hold_slack_ns"] == pytest.approx(0.1102, abs=1e-9)
    assert values["route_violations"] == 0
    assert "worst setup at slow, worst hold at fast" in notes
    assert "cell area 1406.3 um2" in notes


def test_read_timing_keeps_sign_and_kind(tmp_path):
    path = tmp_path / "timing.rpt"
    path.write_text("worst slack max -0.2693\nworst slack min 0.1522\n")
    assert flow.read_timing(path) == (-0.2693, 0.1522)
    path.write_text("worst slack min -0.2693\nworst slack max 0.1522\n")
    assert flow.read_timing(path) == (0.1522, -0.2693)


def test_route_counts_drc_and_antenna(tmp_path):
    timing, route, final = reports(tmp_path, route={
        "detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2})
    values, _ = flow.figures(timing, route, final)
    assert values["route_violations"] == 5


# Worst of unequal corners, in both orders

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_corner_either_way(tmp_path, order, worse):
    better = "fast" if worse == "slow" else "slow"
    slacks = {worse: (-0.25, 0.05), better: (0.75, 0.40)}
    paths, route, final = reports(tmp_path, slow=slacks["slow"], fast=slacks["fast"])
    timing = {corner: paths[corner] for corner in order}
    values, notes = flow.figures(timing, route, final)
    assert values["setup_slack_ns"] == pytest.approx(-0.25)
    assert values["hold_slack_ns"] == pytest.approx(0.05)
    assert f"worst setup at {worse}, worst hold at {worse}" in notes


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_setup_and_hold_worst_apart(tmp_path, order):
    paths, route, final = reports(tmp_path, slow=(0.10, 0.90), fast=(0.80, 0.02))
    values, _ = flow.figures({corner: paths[corner] for corner in order}, route, final)
    assert values["setup_slack_ns"] == pytest.approx(0.10)
    assert values["hold_slack_ns"] == pytest.approx(0.02)


# Missing or garbled input fails

@pytest.mark.parametrize("text", [
    "",
    "worst slack max 0.3126\n",
    "worst slack min 0.1102\n",
    "worst slack max 0.3126\nworst slack min 0.1102\nWarning: There are 9 unconstrained endpoints.\n",
    "worst slack max 0.3126\nworst slack max 0.3126\nworst slack min 0.1102\n",
    "worst slack max 0.3l26\nworst slack min 0.1102\n",
    "worst slack max nan\nworst slack min 0.1102\n",
    "worst slack max 1e+30\nworst slack min 0.1102\n",
    "worst slack max 0.3126 ns\nworst slack min 0.1102\n",
])
def test_garbled_timing_fails(tmp_path, text):
    path = tmp_path / "timing.rpt"
    path.write_text(text)
    with pytest.raises(flow.ReportError):
        flow.read_timing(path)


def test_missing_timing_fails(tmp_path):
    timing, route, final = reports(tmp_path)
    timing["fast"].unlink()
    with pytest.raises(flow.ReportError, match="timing_fast.rpt"):
        flow.figures(timing, route, final)


def test_no_corner_fails(tmp_path):
    _, route, final = reports(tmp_path)
    with pytest.raises(flow.ReportError):
        flow.figures({}, route, final)


@pytest.mark.parametrize("key", list(flow.ROUTE_KEYS))
def test_missing_route_metric_fails(tmp_path, key):
    timing, route, final = reports(tmp_path)
    metrics = json.loads(route.read_text())
    del metrics[key]
    route.write_text(json.dumps(metrics))
    with pytest.raises(flow.ReportError, match=key):
        flow.figures(timing, route, final)


@pytest.mark.parametrize("value", [-1, 1.5, "0", None, True, float("nan")])
def test_bad_route_count_fails(tmp_path, value):
    timing, route, final = reports(tmp_path, route={"detailedroute__route__drc_errors": value})
    with pytest.raises(flow.ReportError):
        flow.figures(timing, route, final)


def test_garbled_json_fails(tmp_path):
    timing, route, final = reports(tmp_path)
    route.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(flow.ReportError, match="not JSON"):
        flow.figures(timing, route, final)


def test_missing_area_fails(tmp_path):
    timing, route, final = reports(tmp_path)
    metrics = json.loads(final.read_text())
    del metrics[flow.AREA_KEY]
    final.write_text(json.dumps(metrics))
    with pytest.raises(flow.ReportError, match=flow.AREA_KEY):
        flow.figures(timing, route, final)


def test_flow_errors_fail(tmp_path):
    timing, route, final = reports(tmp_path, final={flow.ERRORS_KEY: 2})
    with pytest.raises(flow.ReportError, match="2 errors"):
        flow.figures(timing, route, final)


# Command line

def test_main_prints_figures(capsys):
    status = flow.main([f"slow={CASES / 'timing_slow.rpt'}", f"fast={CASES / 'timing_fast.rpt'}",
                        "--route", str(CASES / "route.json"), "--final", str(CASES / "final.json")])
    out = capsys.readouterr().out.splitlines()
    assert status == 0
    assert "setup_slack_ns = 0.3126" in out
    assert "hold_slack_ns = 0.1102" in out
    assert "route_violations = 0" in out


@pytest.mark.parametrize("arguments", [
    ["slow=missing.rpt", "--route", "r.json", "--final", "f.json"],
    ["slow", "--route", "r.json", "--final", "f.json"],
    ["slow=a.rpt", "slow=b.rpt", "--route", "r.json", "--final", "f.json"],
    ["slow=a.rpt", "--final", "f.json"],
])
def test_main_fails(tmp_path, capsys, arguments):
    assert flow.main(arguments) == 1
    assert "reclatch.flow:" in capsys.readouterr().err
