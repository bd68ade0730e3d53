import math
from pathlib import Path

import pytest

from model import params, plant

CASES = Path(__file__).resolve().parents[1] / "cases"
N = 16
CODE = 31  # plan's fast band: 773.7 MHz at vlo, so 800 MHz lies inside the window


@pytest.fixture
def plan():
    return params.load(CASES / "plan_params.json")


def locked_vctrl(plan, target=800e6):
    window = plan["window_v"]
    return window["vlo"] + (target - params.edges(plan, "fast", CODE)[0]) / params.gain(plan, "fast", CODE)


def test_free_running_divider_counts(plan):
    vctrl = 1.0
    loop = plant.Plant(plan, vctrl=vctrl)
    edges = 0
    for _ in range(200):
        edges += len(loop.step(0, CODE, 8, N, cp_en=False).fb_edges)
    expected = 200 * loop.period * params.frequency(plan, "fast", CODE, vctrl) / N
    assert abs(edges - expected) <= 1
    assert loop.v2 == pytest.approx(vctrl)


def test_filter_charge_and_settled_difference(plan):
    loop = plant.Plant(plan, vctrl=1.0)
    current, t = 100e-6, 3e-9
    v2, v1 = loop._advance(current, t)
    filt = plan["filter"]
    charge = filt["c1_f"] * (v1 - 1.0) + filt["c2_f"] * (v2 - 1.0)
    assert charge == pytest.approx(current * t, rel=1e-9)
    v2, v1 = loop._advance(current, 1e-6)
    assert v2 - v1 == pytest.approx(current * filt["r_ohm"] * filt["c1_f"] / (filt["c1_f"] + filt["c2_f"]), rel=1e-6)


def test_integral_matches_sum(plan):
    loop = plant.Plant(plan, vctrl=0.9)
    loop.v1 = 0.95
    current, t, steps = -60e-6, 4e-9, 4000
    total = sum(loop._advance(current, t * (k + 0.5) / steps)[0] for k in range(steps)) * t / steps
    assert loop._integral(current, t) == pytest.approx(total, rel=1e-7)


def run_step(plan, late, cycles=200, icp=9):
    # The divider and the pump are released together just after a reference edge, so the first
    # comparison is at the next edge. The ring's phase at release sets where the first feedback
    # edge falls: N ring periods from the ring edge after release, plus the divider's latency.
    vctrl = locked_vctrl(plan)
    f = params.frequency(plan, "fast", CODE, vctrl)
    loop = plant.Plant(plan, vctrl=vctrl)
    loop.step(0, CODE, icp, N, cp_en=False, div_rst=True)
    phase = N - f * (loop.period + late - plan["divider"]["latency_s"])
    assert 0 <= phase < 1
    loop.ring = math.floor(loop.ring) + phase
    errors, voltages = [], []
    for _ in range(cycles):
        cycle = loop.step(0, CODE, icp, N)
        errors.extend(cycle.errors)
        voltages.append(cycle.vctrl)
    return errors, voltages


def test_late_edge_raises_vctrl_and_settles(plan):
    errors, voltages = run_step(plan, 2e-9)
    assert errors[0] == pytest.approx(2e-9, abs=5e-12)
    assert voltages[0] == pytest.approx(locked_vctrl(plan))
    assert voltages[1] > voltages[0]
    assert abs(errors[-1]) < 5e-12


def test_early_edge_lowers_vctrl(plan):
    plan["divider"]["latency_s"] = 0.0
    errors, voltages = run_step(plan, -1e-9, cycles=5)
    assert errors[0] == pytest.approx(-1e-9, abs=5e-12)
    assert voltages[1] < locked_vctrl(plan)


def test_step_response_scales_with_pump(plan):
    slow, _ = run_step(plan, 2e-9, cycles=40, icp=4)
    fast, _ = run_step(plan, 2e-9, cycles=40, icp=12)
    assert abs(fast[10]) < abs(slow[10])


def test_hold_forces_tap(plan):
    loop = plant.Plant(plan, vctrl=1.2)
    cycle = loop.step(0, CODE, 8, N, hold=True, hold_sel=1, cp_en=False, div_rst=True)
    assert cycle.vctrl == pytest.approx(plan["window_v"]["vlo"])
    cycle = loop.step(0, CODE, 8, N, hold=True, hold_sel=2, cp_en=False, div_rst=True)
    assert cycle.vctrl == pytest.approx(plan["window_v"]["vhi"])
    assert cycle.fb_edges == []


def test_window_comparators_with_hysteresis(plan):
    window = plan["window_v"]
    loop = plant.Plant(plan)
    for v, hi, lo in [(window["vhi"] + 0.015, True, False), (window["vhi"] - 0.005, True, False),
                      (window["vhi"] - 0.015, False, False), (window["vlo"] - 0.015, False, True),
                      (window["vlo"] + 0.005, False, True), (window["vlo"] + 0.015, False, False)]:
        loop.v1 = loop.v2 = v
        cycle = loop.step(0, CODE, 8, N, cp_en=False, div_rst=True)
        assert (cycle.win_hi, cycle.win_lo) == (hi, lo), v

