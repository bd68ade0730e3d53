import json
from pathlib import Path

import pytest

from model import params

CASES = Path(__file__).resolve().parents[1] / "cases"


@pytest.fixture
def plan():
    return params.load(CASES / "plan_params.json")


def test_frequency_at_thresholds(plan):
    window = plan["window_v"]
    assert params.frequency(plan, "fast", 0, window["vlo"]) == pytest.approx(380e6)
    assert params.frequency(plan, "fast", 0, window["vhi"]) == pytest.approx(380e6 + 63e6 * (window["vhi"] - window["vlo"]))
    assert params.frequency(plan, "slow", 63, window["vlo"]) == pytest.approx(275e6 + 63 * 9.8e6)


def test_gain_and_clamp(plan):
    assert params.gain(plan, "fast", 10) == pytest.approx(63e6, rel=1e-9)
    high = params.frequency(plan, "fast", 5, 1.3)
    assert params.frequency(plan, "fast", 5, 1.7) == pytest.approx(high)
    assert params.frequency(plan, "fast", 5, 0.2) < params.frequency(plan, "fast", 5, 0.7)


def test_temperature_interpolation(plan):
    plan["ring"]["temps_c"] = [-40.0, 125.0]
    for band in params.BANDS:
        for edge in ("vlo_hz", "vhi_hz"):
            row = plan["ring"][band][edge][0]
            plan["ring"][band][edge] = [row, [2 * f for f in row]]
    cold = params.frequency(plan, "fast", 0, plan["window_v"]["vlo"], -40.0)
    middle = params.frequency(plan, "fast", 0, plan["window_v"]["vlo"], 42.5)
    assert middle == pytest.approx(1.5 * cold)
    assert params.frequency(plan, "fast", 0, plan["window_v"]["vlo"], 150.0) == pytest.approx(2 * cold)


def test_edges_from_tables_are_exact():
    spread = params.load(CASES / "plan_spread_params.json")
    arrays = params.tables(spread)
    for band, code, temp in (("fast", 0, -40.0), ("slow", 63, 27.0), ("fast", 31, 80.5), ("slow", 5, 150.0)):
        assert params.edges(spread, band, code, temp, arrays) == params.edges(spread, band, code, temp)
    assert params.edges(spread, "fast", 31, 80.5, arrays) != params.edges(spread, "slow", 31, 80.5, arrays)


def test_bad_band_and_code(plan):
    with pytest.raises(ValueError):
        params.frequency(plan, "medium", 0, 1.0)
    with pytest.raises(ValueError):
        params.frequency(plan, "fast", 64, 1.0)


@pytest.mark.parametrize("damage", ["missing", "short_table", "nan", "order", "garbled"])
def test_refuses_damaged_file(tmp_path, damage):
    data = json.loads((CASES / "plan_params.json").read_text())
    path = tmp_path / "params.json"
    if damage == "missing":
        del data["filter"]
    elif damage == "short_table":
        data["ring"]["fast"]["vhi_hz"][0] = data["ring"]["fast"]["vhi_hz"][0][:63]
    elif damage == "nan":
        data["pump"]["unit_up_a"] = float("nan")
    elif damage == "order":
        data["window_v"]["vlo"] = 1.5
    path.write_text("{ not json" if damage == "garbled" else json.dumps(data))
    with pytest.raises(ValueError):
        params.load(path)


def test_ring_levels_apart_from_the_window(plan):
    plan["ring"]["levels_v"] = [0.70, 1.30]
    assert params.levels(plan) == (0.70, 1.30)
    low, high = params.edges(plan, "fast", 0)
    assert params.gain(plan, "fast", 0) == pytest.approx((high - low) / 0.60)
    assert params.frequency(plan, "fast", 0, 0.70) == pytest.approx(low)
    plan["ring"]["levels_v"] = [1.30, 0.70]
    with pytest.raises(ValueError):
        params.check(plan)
