import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def case(name):
    return (CASES / name).read_text()


# SLACK PER CORNER

def test_slacks_known_answer():
    slacks = run.parse_corner_slacks(case("corners.txt"))
    assert slacks == {"slow": {"setup": 0.4127, "hold": 0.0312}, "fast": {"setup": 2.8310, "hold": -0.0045}}


def test_slacks_follow_the_corner_name_not_the_order():
    slow_first = run.parse_corner_slacks(case("corners.txt"))
    fast_first = run.parse_corner_slacks(case("corners_fast_first.txt"))
    assert fast_first["fast"] == slow_first["slow"]
    assert fast_first["slow"] == slow_first["fast"]


@pytest.mark.parametrize("name", ["corner_no_hold.txt", "corner_garbled.txt", "corner_twice.txt"])
def test_slacks_missing_or_garbled_raise(name):
    with pytest.raises(run.FlowError):
        run.parse_corner_slacks(case(name))


def test_slack_not_a_number_raises():
    with pytest.raises(run.FlowError, match="INF"):
        run.parse_corner_slacks("corner slow\nworst slack max INF\nworst slack min 0.1\n")


# ROUTING

def test_violations_are_the_last_count():
    assert run.parse_route_violations(case("route.log")) == 0
    assert run.parse_route_violations(case("route_left.log")) == 12


@pytest.mark.parametrize("name", ["route_cut.log", "route_garbled.log"])
def test_violations_missing_or_garbled_raise(name):
    with pytest.raises(run.FlowError):
        run.parse_route_violations(case(name))


# DERATE

def test_derate_known_answer():
    assert run.parse_derate_pct(case("applied.sdc")) == pytest.approx(5.0)


def test_derate_is_the_smallest_of_cells_and_nets():
    assert run.parse_derate_pct(case("applied_split.sdc")) == pytest.approx(3.0)


@pytest.mark.parametrize("name", ["applied_no_late.sdc", "applied_garbled.sdc"])
def test_derate_missing_or_garbled_raises(name):
    with pytest.raises(run.FlowError):
        run.parse_derate_pct(case(name))


# FINAL METRICS

def test_metrics_known_answer():
    figures = run.parse_final_metrics(case("final_metrics.json"))
    assert figures == {"cell_count": 14918, "utilisation_pct": pytest.approx(57.0713)}


def test_metrics_missing_key_raises():
    metrics = json.loads(case("final_metrics.json"))
    del metrics["finish__design__instance__utilization__stdcell"]
    with pytest.raises(run.FlowError, match="utilization"):
        run.parse_final_metrics(json.dumps(metrics))


@pytest.mark.parametrize("text", ['{"finish__design__instance__count__stdcell": "N/A"}', "{not json"])
def test_metrics_garbled_raise(text):
    with pytest.raises(run.FlowError):
        run.parse_final_metrics(text)
