import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

from run_flow import FlowError, read_cells, read_slacks, read_violations, worst  # noqa: E402


def test_slacks_of_one_corner():
    setup, hold = read_slacks((CASES / "flow_sta.log").read_text())
    assert setup == pytest.approx(-0.1183)
    assert hold == pytest.approx(0.2071)


def test_violations_add_routing_markers_and_antenna_nets():
    assert read_violations((CASES / "flow_check.log").read_text()) == 5


def test_cell_count_and_area():
    assert read_cells((CASES / "flow_check.log").read_text()) == (1612, pytest.approx(15034.2))


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_is_taken_in_either_order(order):
    figures = {"slow": (-0.12, 0.41), "fast": (1.30, 0.08)}
    assert worst({name: figures[name] for name in order}) == (-0.12, 0.08)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        worst({})


@pytest.mark.parametrize("text", [
    "",
    "worst slack max -0.1183\n",
    "worst slack max INF\nworst slack min 0.2\n",
    "worst slack max 0.1\nworst slack max 0.2\nworst slack min 0.3\n",
    "worst slack max 0..1\nworst slack min 0.3\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        read_slacks(text)


@pytest.mark.parametrize("text", [
    "",
    "routing markers 0\n",
    "[INFO ANT-0002] Found 0 net violations.\n",
    "routing markers none\n[INFO ANT-0002] Found 0 net violations.\n",
])
def test_missing_or_garbled_check_fails(text):
    with pytest.raises(FlowError):
        read_violations(text)


def flow_settings():
    text = (ROOT / "flow" / "config.mk").read_text()
    return dict(re.findall(r"^export (\w+) = (.*)$", text, re.MULTILINE))


def test_detailed_route_keeps_the_seed():
    settings = flow_settings()
    assert settings["OR_SEED"] == "7"
    arguments = settings["DETAILED_ROUTE_ARGS"].split()
    assert arguments[arguments.index("-or_seed") + 1] == "$(OR_SEED)"


def test_pin_access_runs_in_detailed_routing():
    settings = flow_settings()
    assert "-no_pin_access" not in settings["DETAILED_ROUTE_ARGS"].split()
    hook = settings["PRE_GLOBAL_ROUTE_TCL"].replace("$(BAZLO_ROOT)", str(ROOT))
    assert re.search(r"^proc pin_access ", Path(hook).read_text(), re.MULTILINE)
