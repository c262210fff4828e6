"""bench/flow.py on small route metrics and timing reports with known answers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_clean_route_has_no_violation():
    assert flow.read_route_violations(CASES / "flow_route_clean.json") == 0


def test_violations_add_drc_and_antenna_nets():
    # 3 DRC violations and 2 antenna nets; the per-iteration counts and pins are not added
    assert flow.read_route_violations(CASES / "flow_route_violations.json") == 5


@pytest.mark.parametrize("name", ["flow_route_no_antenna.json", "flow_route_garbled.json", "flow_route_absent.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(ValueError):
        flow.read_route_violations(CASES / name)


@pytest.mark.parametrize("value", [-1, 1.5, "0", None, True])
def test_route_count_must_be_a_count(value):
    metrics = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": value}
    with pytest.raises(ValueError):
        flow.route_violations(metrics)


def test_corner_slacks_known():
    assert flow.read_corner_slacks(CASES / "flow_timing_slow.rpt") == pytest.approx((6.2598, 0.2642))
    assert flow.read_corner_slacks(CASES / "flow_timing_fast.rpt") == pytest.approx((7.9029, 0.0903))


def test_negative_slack_keeps_its_sign():
    assert flow.read_corner_slacks(CASES / "flow_timing_negative.rpt") == pytest.approx((-0.2060, -0.0150))


@pytest.mark.parametrize("name", ["flow_timing_no_hold.rpt", "flow_timing_garbled.rpt",
                                  "flow_timing_unconstrained.rpt", "flow_timing_absent.rpt"])
def test_bad_timing_reports_fail(name):
    with pytest.raises(ValueError):
        flow.read_corner_slacks(CASES / name)


def test_two_reports_in_one_fail():
    text = (CASES / "flow_timing_slow.rpt").read_text() + (CASES / "flow_timing_fast.rpt").read_text()
    with pytest.raises(ValueError):
        flow.corner_slacks(text)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_either_order(order):
    # The setup worst comes from one report and the hold worst from the other
    slacks = {order[0]: (6.2598, 0.2642), order[1]: (7.9029, 0.0903)}
    assert flow.worst_slacks(slacks) == pytest.approx((6.2598, 0.0903))


def test_negative_corner_wins():
    slacks = {"slow": (-0.2060, 0.2642), "fast": (7.9029, -0.0150)}
    assert flow.worst_slacks(slacks) == pytest.approx((-0.2060, -0.0150))


def test_missing_corner_fails():
    with pytest.raises(ValueError):
        flow.worst_slacks({"slow": (6.2598, 0.2642)})
