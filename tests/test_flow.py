import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import route  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_router_drc_counts_each_violation():
    assert route.drc_count(CASES / "flow_route_drc_two.rpt") == 2
    assert route.drc_count(CASES / "flow_route_drc_clean.rpt") == 0


def test_router_drc_report_must_exist():
    with pytest.raises(route.FlowError):
        route.drc_count(CASES / "flow_route_drc_missing.rpt")


def test_klayout_drc_counts_each_marker():
    assert route.klayout_drc_count(CASES / "flow_klayout_two.lyrdb") == 2
    assert route.klayout_drc_count(CASES / "flow_klayout_clean.lyrdb") == 0


def test_klayout_drc_rejects_a_cut_database():
    with pytest.raises(route.FlowError):
        route.klayout_drc_count(CASES / "flow_klayout_cut.lyrdb")


def test_corner_report_gives_slack_and_select_lead():
    found = route.read_corner((CASES / "flow_report_slow.log").read_text())
    assert found["setup"] == pytest.approx(0.2089)
    assert found["hold"] == pytest.approx(0.3093)
    # the data check's slack is 0.2089 against a 0.25 ns allowance
    assert found["lead"] == pytest.approx(0.0411)
    assert found["unrouted"] == 0 and found["antenna"] == 0


def test_corner_report_needs_every_line():
    with pytest.raises(route.FlowError):
        route.read_corner((CASES / "flow_report_no_check.log").read_text())
    with pytest.raises(route.FlowError):
        route.read_corner((CASES / "flow_report_no_hold.log").read_text())


def corner(setup, hold, lead, antenna=0, unrouted=0):
    return {"setup": setup, "hold": hold, "lead": lead, "antenna": antenna, "unrouted": unrouted}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_summary_takes_the_worst_corner_in_either_order(order):
    found = {"slow": corner(0.21, 0.31, 0.04, antenna=1), "fast": corner(0.26, -0.02, -0.01, unrouted=2)}
    figures = route.summary({name: found[name] for name in order}, drc=3, klayout=4)
    assert figures["setup_slack_ns"] == pytest.approx(0.21)
    assert figures["hold_slack_ns"] == pytest.approx(-0.02)
    assert figures["select_lead_ns"] == pytest.approx(0.04)
    assert figures["violations"] == 3 + 4 + 1 + 2
