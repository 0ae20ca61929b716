"""Figure parsing of the controller's benches."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "tac"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def sim():
    return load("tac_sim")


@pytest.fixture(scope="module")
def flow():
    return load("tac_flow")


def test_sim_figures_skip_messages(sim):
    text = (CASES / "sim.log").read_text()
    assert sim.figures(text, ["failures", "wrong_outputs"]) == {"failures": 3, "wrong_outputs": 2}


def test_sim_missing_figure_is_an_error(sim):
    text = (CASES / "sim.log").read_text().replace("unknown_outputs = 0\n", "")
    with pytest.raises(sim.BenchError):
        sim.figures(text, ["failures", "unknown_outputs"])


def test_flow_takes_worst_of_both_corners(flow):
    setup, hold = flow.worst_slacks((CASES / "flow.out").read_text())
    assert setup == pytest.approx(18.3335)
    assert hold == pytest.approx(-0.0125)


def test_flow_needs_both_corners(flow):
    text = "\n".join(line for line in (CASES / "flow.out").read_text().splitlines() if "fast" not in line)
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_flow_unreadable_slack_is_an_error(flow):
    text = (CASES / "flow.out").read_text().replace("0.3681", "INF")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_route_violations_read_final_count(flow, tmp_path):
    assert flow.route_violations(CASES / "route.json") == 0
    empty = tmp_path / "route.json"
    empty.write_text("{}")
    with pytest.raises(flow.FlowError):
        flow.route_violations(empty)
