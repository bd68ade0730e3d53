from pathlib import Path

import pytest

from model import dynamics, icp, loop, params

CASES = Path(__file__).resolve().parents[1] / "cases"


@pytest.fixture
def plan():
    return params.load(CASES / "plan_params.json")


def flat(units):
    return {(prog, band, code): units for prog in icp.PROGS for band in (0, 1) for code in range(64)}


def test_point_matches_the_loop_functions(plan):
    rows = dynamics.sweep(plan, flat(8), ratios=(16,))
    row = next(r for r in rows if r["band"] == "fast" and r["code"] == 20)
    assert row["kv"] == pytest.approx(63e6, rel=1e-6)
    expected = loop.phase_margin(63e6, 8 * 15e-6, 16e3, 30e-12, 1.2e-12, 16, 20e-9)
    assert row["margin"] == pytest.approx(expected)


def test_worst_points_in_both_orders(plan):
    rows = dynamics.sweep(plan, flat(8), ratios=(8, 16))
    result, broken = dynamics.worst(rows)
    assert not broken
    # at a fixed pump setting the loop is fastest at N = 8 with the larger Kv, and slowest at N = 16
    assert result["bandwidth_max_mhz"]["n"] == 8 and result["bandwidth_max_mhz"]["band"] == "fast"
    assert result["bandwidth_min_mhz"]["n"] == 16 and result["bandwidth_min_mhz"]["band"] == "slow"
    result_reversed, _ = dynamics.worst(list(reversed(rows)))
    assert result_reversed["bandwidth_max_mhz"]["bandwidth"] == result["bandwidth_max_mhz"]["bandwidth"]
    assert result_reversed["phase_margin_min_deg"]["margin"] == result["phase_margin_min_deg"]["margin"]


def test_pump_off_gives_no_figure(plan, capsys):
    settings = flat(8)
    settings[(8, 0, 40)] = 0
    rows = dynamics.sweep(plan, settings, ratios=(16,))
    assert dynamics.report(rows) is None
    assert "phase_margin_min_deg = nan" in capsys.readouterr().out


def test_pump_rule_moves_bandwidth(plan):
    low = dynamics.worst(dynamics.sweep(plan, flat(4), ratios=(16,)))[0]["bandwidth_min_mhz"]["bandwidth"]
    high = dynamics.worst(dynamics.sweep(plan, flat(12), ratios=(16,)))[0]["bandwidth_min_mhz"]["bandwidth"]
    assert high > 2 * low
