import math
from pathlib import Path

import pytest

from model import params, plant, step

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



# PUMP AT THE RAILS
def hold_pump(loop, side, cycles, icp=12):
    """Keeps one side of the pump on for whole reference cycles, with the divider held in reset."""
    for _ in range(cycles):
        loop.enabled = False  # no reference edge reaches the PFD, so nothing resets the pulse
        loop.up, loop.down = side == "up", side == "down"
        loop.step(0, CODE, icp, N, div_rst=True)
        assert 0.0 < loop.v2 < loop.params["vdd_v"]
        assert 0.0 < loop.v1 < loop.params["vdd_v"]
    return loop.v2, loop.v1


def test_long_down_pulse_approaches_ground(plan):
    # At full current, 100 ns of 180 uA from 0.5 V would take v2 to about -2.7 V. Below 0.45 V the
    # fading pump is a 2.5 kohm path to ground, so v2 settles near v1 2.5k / (R + 2.5k) while v1
    # falls slowly through R.
    loop = plant.Plant(plan, vctrl=0.5)
    v2, v1 = hold_pump(loop, "down", 5)
    assert v2 == pytest.approx(0.056967, abs=2e-6)
    assert v1 == pytest.approx(0.419586, abs=2e-6)


def test_long_up_pulse_approaches_supply(plan):
    loop = plant.Plant(plan, vctrl=1.3)
    v2, v1 = hold_pump(loop, "up", 5)
    assert v2 == pytest.approx(1.743033, abs=2e-6)
    assert v1 == pytest.approx(1.380414, abs=2e-6)


def test_pulse_follows_the_filter_equations(plan):
    # Reference: the two node equations with the faded current, integrated in small steps.
    filt, pump = plan["filter"], plan["pump"]
    r, c1, c2 = filt["r_ohm"], filt["c1_f"], filt["c2_f"]
    low, high = pump["compliance_v"]
    supply, icp = plan["vdd_v"], 12

    def settle(v2, v1, up, t):
        steps = 20000
        dt = t / steps

        def slope(x2, x1):
            current = (icp * pump["unit_up_a"] * min(1.0, (supply - x2) / (supply - high)) if up
                       else -icp * pump["unit_dn_a"] * min(1.0, x2 / low))
            return (current - (x2 - x1) / r) / c2, (x2 - x1) / (r * c1)

        for _ in range(steps):
            k1 = slope(v2, v1)
            k2 = slope(v2 + dt / 2 * k1[0], v1 + dt / 2 * k1[1])
            k3 = slope(v2 + dt / 2 * k2[0], v1 + dt / 2 * k2[1])
            k4 = slope(v2 + dt * k3[0], v1 + dt * k3[1])
            v2 += dt / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
            v1 += dt / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        return v2, v1

    for side, v2, v1 in [("down", 0.2, 0.6), ("up", 1.6, 0.9), ("down", 0.5, 0.3)]:
        loop = plant.Plant(plan, vctrl=v2)
        loop.v1 = v1
        expected = settle(v2, v1, side == "up", 2 * loop.period)
        assert hold_pump(loop, side, 2) == pytest.approx(expected, abs=1e-7), (side, v2, v1)


def test_faded_current(plan):
    pump, supply = plan["pump"], plan["vdd_v"]
    low, high = pump["compliance_v"]
    loop = plant.Plant(plan)
    icp = 10

    loop.up, loop.down = True, False
    loop.v2 = high + 0.25 * (supply - high)
    current, conductance, lower, upper = loop._pump(icp)
    assert current == pytest.approx(0.75 * icp * pump["unit_up_a"])
    assert conductance == pytest.approx(icp * pump["unit_up_a"] / (supply - high))
    assert (lower, upper) == (high, supply)

    loop.up, loop.down = False, True
    loop.v2 = 0.4 * low
    current, conductance, lower, upper = loop._pump(icp)
    assert current == pytest.approx(-0.4 * icp * pump["unit_dn_a"])
    assert conductance == pytest.approx(icp * pump["unit_dn_a"] / low)
    assert (lower, upper) == (0.0, low)

    # Both sides on near ground: up whole, down faded
    loop.up = True
    current, conductance, lower, upper = loop._pump(icp)
    assert current == pytest.approx(icp * (pump["unit_up_a"] - 0.4 * pump["unit_dn_a"]))
    assert (lower, upper) == (0.0, low)

    # Inside compliance the current is whole and does not follow v2
    loop.v2 = (low + high) / 2
    assert loop._pump(icp) == (icp * (pump["unit_up_a"] - pump["unit_dn_a"]), 0.0, low, high)
    loop.up = loop.down = False
    assert loop._pump(icp) == (0.0, 0.0, -math.inf, math.inf)


def test_segment_ends_at_compliance_edge(plan):
    high = plan["pump"]["compliance_v"][1]
    loop = plant.Plant(plan, vctrl=high - 0.05)
    loop.up = True
    current, conductance, lower, upper = loop._pump(12)
    horizon, (v2, _) = loop._edge(current, conductance, lower, upper, loop.period)
    assert 0 < horizon < loop.period
    assert 0 < v2 - high < 1e-6
    assert horizon == pytest.approx(0.05 * plan["filter"]["c2_f"] / current, rel=0.05)


def test_in_range_figures_unchanged(plan):
    # A 1 ns step keeps v2 inside the pump's compliance, so these are the figures that the plant
    # gave before the fade was followed through a segment, to the last bit.
    errors, voltages = run_step(plan, 1e-9, cycles=60)
    assert max(voltages) < plan["pump"]["compliance_v"][1]
    assert errors[1] == 8.945378868958765e-10
    assert errors[59] == -2.4820692936727227e-11
    assert voltages[1] == 1.196409833878061
    assert voltages[59] == 1.1518523224677726


# BIAS LINE
def cold(plan):
    return plant.Plant(plan, vctrl=plan["window_v"]["vmid"], bias_on=False)


def test_line_follows_fast_constant(plan):
    # 20 ns periods against 150 ns: the first period's mean share is 1 - 7.5 (1 - exp(-2/15))
    loop = cold(plan)
    first = loop.step(0, CODE, 8, N, hold=True, div_rst=True, bias_en=True, filt_fast=True)
    assert first.line == pytest.approx(0.063800, rel=1e-4)
    for _ in range(63):
        loop.step(0, CODE, 8, N, hold=True, div_rst=True, bias_en=True, filt_fast=True)
    assert 1 - loop.line == pytest.approx(math.exp(-64 * 20e-9 / 0.15e-6), rel=1e-9)


def test_line_follows_slow_constant(plan):
    loop = cold(plan)
    for _ in range(64):
        loop.step(0, CODE, 8, N, hold=True, div_rst=True, bias_en=True, filt_fast=False)
    slow = plan["bias_line"]["slow_tau_s"]
    assert loop.line == pytest.approx(1 - math.exp(-64 * 20e-9 / slow), rel=1e-9)
    assert 0.01 < loop.line < 0.02


def test_line_falls_with_bias_off(plan):
    loop = plant.Plant(plan, vctrl=1.0)
    loop.step(0, CODE, 8, N, hold=True, div_rst=True, bias_en=False, filt_fast=True)
    assert loop.line == pytest.approx(math.exp(-20e-9 / 0.15e-6), rel=1e-9)


def test_line_scales_trial_count(plan):
    # Under hold the ring's cycles in a period are the mean share times the settled ring's.
    vmid = plan["window_v"]["vmid"]
    settled, loop = plant.Plant(plan, vctrl=vmid), cold(plan)
    for _ in range(3):
        settled.step(0, CODE, 8, N, hold=True, div_rst=True)
        shares = loop.step(0, CODE, 8, N, hold=True, div_rst=True, bias_en=True, filt_fast=True).line
    assert settled.ring == pytest.approx(3 * 20e-9 * params.frequency(plan, "fast", CODE, vmid), rel=1e-12)
    assert shares < 1
    assert loop.ring < settled.ring / 2


def test_line_keys_missing_or_garbled(plan):
    bare = {key: value for key, value in plan.items() if key != "bias_line"}
    with pytest.raises(ValueError, match="bias_line"):
        plant.Plant(bare, bias_on=False)
    settled = plant.Plant(bare, vctrl=1.0)
    settled.step(0, CODE, 8, N, cp_en=False)
    with pytest.raises(ValueError, match="bias_line"):
        settled.step(0, CODE, 8, N, cp_en=False, bias_en=False)
    for line in ({"fast_tau_s": 0.15e-6}, {"fast_tau_s": "fast", "slow_tau_s": 80e-6},
                 {"fast_tau_s": -0.15e-6, "slow_tau_s": 80e-6}, {"fast_tau_s": 80e-6, "slow_tau_s": 0.15e-6}):
        with pytest.raises(ValueError, match="bias_line"):
            plant.Plant({**plan, "bias_line": line}, bias_on=False)

# BIAS LINE OVER TEMPERATURE
# The plan's law: 36.8, 40.4 and 45.3 uA at -40, 27 and 125 C, and the slow constant of 79.6 us.
def test_bias_current_law(plan):
    hot, cold = 45.3 / 40.4, 36.8 / 40.4
    assert params.bias_current(plan, 27.0) == 1.0
    assert params.bias_current(plan, 125.0) == pytest.approx(hot, rel=1e-12)
    assert params.bias_current(plan, 76.0) == pytest.approx((1 + hot) / 2, rel=1e-12)
    assert params.bias_current(plan, -40.0) == pytest.approx(cold, rel=1e-12)
    assert params.bias_current(plan, 150.0) == pytest.approx(hot, rel=1e-12)
    assert params.bias_current({**plan, "temp_c": 125.0}, 27.0) == pytest.approx(1 / hot, rel=1e-12)


def test_line_lags_a_temperature_step(plan):
    # From settled at 27 C to 125 C at once: the line closes on the hot current by exp(-t / tau),
    # and the ring runs slow by the line's shortfall, since the tables hold it settled.
    slow, period = plan["bias_line"]["slow_tau_s"], 20e-9
    hot = 45.3 / 40.4
    loop = plant.Plant(plan, vctrl=1.0)
    loop.temp_c = 125.0
    first = loop.step(0, CODE, 8, N, hold=True, div_rst=True)
    mean = hot + (1 - hot) * slow / period * (1 - math.exp(-period / slow))
    assert first.line == pytest.approx(mean / hot, rel=1e-9)
    assert first.frequency == pytest.approx(mean / hot * params.frequency(plan, "fast", CODE, 1.0), rel=1e-9)
    for _ in range(999):
        loop.step(0, CODE, 8, N, hold=True, div_rst=True)
    assert loop.line == pytest.approx(hot + (1 - hot) * math.exp(-1000 * period / slow), rel=1e-9)


@pytest.mark.parametrize("start, direction", [(-40.0, 1.0), (27.0, -1.0)])
def test_line_lags_a_temperature_ramp(plan, start, direction):
    # 82.5 C/ms, the drift run's ramp, for five time constants between -40 and 27 C, where the
    # law is linear: the line trails the bias by rate x tau (1 - exp(-t / tau)), below it while
    # the temperature rises and above it while it falls.
    slow, period = plan["bias_line"]["slow_tau_s"], 20e-9
    rate = direction * 82.5e3
    slope = (1 - 36.8 / 40.4) / 67.0
    cycles = 20000
    loop = plant.Plant(plan, vctrl=1.0, temp_c=start, bias_on=False)
    loop.line = params.bias_current(plan, start)
    for index in range(cycles):
        loop.temp_c = start + rate * index * period
        last = loop.step(0, CODE, 8, N, hold=True, div_rst=True)
    elapsed = (cycles - 1) * period
    bias = params.bias_current(plan, loop.temp_c)
    lag = rate * slope * slow * (1 - math.exp(-elapsed / slow))
    assert (bias - loop.line) == pytest.approx(lag, rel=2e-3)
    assert 1 - last.line == pytest.approx(lag / bias, rel=2e-2)
    assert 0.005 < abs(lag / bias) < 0.02


def test_line_law_missing_or_garbled(plan):
    bare = {**plan, "bias_line": {key: plan["bias_line"][key] for key in ("fast_tau_s", "slow_tau_s")}}
    loop = plant.Plant(bare, vctrl=1.0)
    loop.step(0, CODE, 8, N, cp_en=False)
    loop.temp_c = 30.0
    with pytest.raises(ValueError, match="current_temps_c"):
        loop.step(0, CODE, 8, N, cp_en=False)
    for temps, shares in (([-40.0, 27.0], [0.9, 1.0, 1.1]), ([27.0, -40.0, 125.0], [1.0, 0.9, 1.1]),
                          ([-40.0, 27.0, 125.0], [0.9, 0.0, 1.1]), ([-40.0, "hot", 125.0], [0.9, 1.0, 1.1])):
        line = {**plan["bias_line"], "current_temps_c": temps, "current_share": shares}
        with pytest.raises(ValueError, match="bias_line"):
            plant.Plant({**plan, "bias_line": line}, bias_on=False)


# PUMP CHARGE LAW
def settled_error(plan, cycles=300, icp=9):
    errors = step.response(plan, "fast", CODE, N, icp, locked_vctrl(plan), 0.3e-9, cycles)
    return sum(errors[-20:]) / 20


def with_law(plan, gain=1.0, extra=0.0, icp=9):
    plan["pump"]["unit_dn_a"] = plan["pump"]["unit_up_a"]
    current = icp * plan["pump"]["unit_up_a"]
    offsets = [-400e-12, -100e-12, 0.0, 100e-12, 400e-12]
    plan["pump"].update({"charge_law_offsets_s": offsets, "charge_law_c": [extra + gain * current * t for t in offsets],
                         "charge_law_icp": icp})
    return current


def test_charge_law_offset_sets_the_static_error(plan):
    for extra in (3e-15, -1.5e-15):
        current = with_law(plan, extra=extra)
        assert settled_error(plan) == pytest.approx(-extra / current, abs=0.5e-12)


def test_charge_law_of_the_plant_own_currents_changes_nothing(plan):
    with_law(plan)
    lawful = step.response(plan, "fast", CODE, N, 9, locked_vctrl(plan), 2e-9, 40)
    plan["pump"].pop("charge_law_c")
    own = step.response(plan, "fast", CODE, N, 9, locked_vctrl(plan), 2e-9, 40)
    assert max(abs(a - b) for a, b in zip(lawful, own)) < 0.1e-12


def test_charge_law_gain_speeds_the_response(plan):
    # a step small enough that v2 stays inside the V2I's linear range
    with_law(plan)
    plain = step.response(plan, "fast", CODE, N, 9, locked_vctrl(plan), 0.2e-9, 3)
    with_law(plan, gain=1.5)
    strong = step.response(plan, "fast", CODE, N, 9, locked_vctrl(plan), 0.2e-9, 3)
    assert strong[0] == pytest.approx(plain[0], abs=1e-12)
    assert (0.2e-9 - strong[2]) / (0.2e-9 - plain[2]) == pytest.approx(1.5, abs=0.1)


def test_charge_law_at_another_setting_or_garbled_is_refused(plan):
    with_law(plan, icp=8)
    with pytest.raises(ValueError):
        step.response(plan, "fast", CODE, N, 9, locked_vctrl(plan), 0.3e-9, 5)
    plan["pump"]["charge_law_offsets_s"] = [0.0, -100e-12, 100e-12, 200e-12, 400e-12]
    with pytest.raises(ValueError):
        plant.Plant(plan)
    with_law(plan)
    plan["pump"]["charge_law_c"][2] = "3 fC"
    with pytest.raises(ValueError):
        plant.Plant(plan)


# RING LAG
def lagged(plan, lag):
    plan["ring"]["lag_s"] = lag
    return plan


def rk4_lagged(loop, current, conductance, t, steps=4000):
    """v2, v1 and the lagged control ve with their integral, by small steps of the three node equations."""
    r, c1, c2, lag = loop.r, loop.c1, loop.c2, loop.lag
    start = loop.v2

    def slope(state):
        v2, v1, ve, _ = state
        pump = current - conductance * (v2 - start)
        return ((pump - (v2 - v1) / r) / c2, (v2 - v1) / (r * c1), (v2 - ve) / lag, ve)

    state, dt = (loop.v2, loop.v1, loop.ve, 0.0), t / steps
    for _ in range(steps):
        k1 = slope(state)
        k2 = slope([x + dt / 2 * k for x, k in zip(state, k1)])
        k3 = slope([x + dt / 2 * k for x, k in zip(state, k2)])
        k4 = slope([x + dt * k for x, k in zip(state, k3)])
        state = [x + dt / 6 * (a + 2 * b + 2 * c + d) for x, a, b, c, d in zip(state, k1, k2, k3, k4)]
    return state


@pytest.mark.parametrize("current, conductance", [(80e-6, 0.0), (-50e-6, 0.0), (60e-6, 2e-4), (0.0, 0.0)])
def test_lagged_control_follows_the_node_equations(plan, current, conductance):
    loop = plant.Plant(lagged(plan, 10e-9), vctrl=0.9)
    loop.v1, loop.ve = 0.95, 0.8
    t = 30e-9
    _, _, ve, integral = rk4_lagged(loop, current, conductance, t)
    value, area = loop._lagged(current, t, conductance)
    assert value == pytest.approx(ve, abs=1e-9)
    assert area == pytest.approx(integral, rel=1e-8)


def test_lagged_control_relaxes_with_its_time_constant(plan):
    # v2 held at 1.0 V with ve 0.1 V below: ve = 1 - 0.1 e^(-t / lag), so after one lag it is
    # 1 - 0.1 / e, and the ring loses 0.1 lag (1 - e^-1) gain cycles over it
    loop = plant.Plant(lagged(plan, 10e-9), vctrl=1.0)
    loop.ve = 0.9
    value, area = loop._lagged(0.0, 10e-9)
    assert value == pytest.approx(1.0 - 0.1 / math.e, rel=1e-12)
    assert area == pytest.approx(10e-9 - 0.1 * 10e-9 * (1 - 1 / math.e), rel=1e-12)


def test_ring_lag_delays_the_step_response(plan):
    # The first comparison is the same; the lagged ring answers the pump later, so its error
    # after a late edge stays larger for the first cycles, and both settle.
    plain, _ = run_step(plan, 2e-9, cycles=200)
    slow, _ = run_step(lagged(plan, 20e-9), 2e-9, cycles=200)
    assert slow[0] == pytest.approx(plain[0], abs=5e-12)
    assert slow[2] > plain[2]
    assert abs(slow[-1]) < 5e-12


def test_a_vanishing_lag_gives_the_plain_response(plan):
    plain, _ = run_step(plan, 2e-9, cycles=30)
    tiny, _ = run_step(lagged(plan, 1e-15), 2e-9, cycles=30)
    assert tiny == pytest.approx(plain, abs=1e-14)


@pytest.mark.parametrize("value", [-1e-9, "10n", float("nan"), True])
def test_ring_lag_garbled_is_refused(plan, value):
    plan["ring"]["lag_s"] = value
    with pytest.raises(ValueError):
        params.check(plan)
