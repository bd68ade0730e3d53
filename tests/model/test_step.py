from pathlib import Path

import pytest

from model import params, step

CASES = Path(__file__).resolve().parents[1] / "cases"
CODE = 31


@pytest.fixture
def plan():
    return params.load(CASES / "plan_params.json")


def locked(plan, target=800e6):
    return params.levels(plan)[0] + (target - params.edges(plan, "fast", CODE)[0]) / params.gain(plan, "fast", CODE)


def test_first_comparison_is_the_step_and_the_loop_corrects_it(plan):
    errors = step.response(plan, "fast", CODE, 16, 9, locked(plan), 2e-9, 200)
    assert errors[0] == pytest.approx(2e-9, abs=2e-12)
    assert errors[5] < errors[0]
    assert abs(errors[-1]) < 20e-12


def test_early_step(plan):
    errors = step.response(plan, "fast", CODE, 16, 9, locked(plan), -1e-9, 30)
    assert errors[0] == pytest.approx(-1e-9, abs=2e-12)
    assert errors[3] > errors[0]


def test_latency_moves_the_response_little(plan):
    first = step.response(plan, "fast", CODE, 16, 9, locked(plan), 2e-9, 40)
    plan["divider"]["latency_s"] = 0.5e-9
    second = step.response(plan, "fast", CODE, 16, 9, locked(plan), 2e-9, 40)
    assert second[0] == pytest.approx(2e-9, abs=0.2e-12)
    assert max(abs(a - b) for a, b in zip(first, second)) < 0.02 * 2e-9


def test_step_error_known_answer_in_both_orders():
    transistor = [2e-9, 1e-9, 0.5e-9]
    assert step.step_error([2e-9, 1.2e-9, 0.5e-9], transistor) == pytest.approx(10)
    assert step.step_error([2e-9, 1e-9, 0.9e-9], transistor) == pytest.approx(20)
    assert step.step_error([2e-9, 0.8e-9, 0.5e-9], transistor) == pytest.approx(10)
    assert step.step_error([-2e-9, -1e-9, -0.5e-9], [-2e-9, -1.1e-9, -0.5e-9]) == pytest.approx(5)


def test_step_error_without_pairing_or_cycles():
    assert step.step_error([2e-9, 1e-9], [2e-9, None]) is None
    with pytest.raises(ValueError):
        step.step_error([2e-9], [2e-9, 1e-9])
    with pytest.raises(ValueError):
        step.step_error([0.0, 0.0], [0.0, 0.0])


def test_read_errors(tmp_path):
    path = tmp_path / "errors.csv"
    path.write_text("cycle,error_ns\n0,2.004\n1,\n2,1.5\n")
    assert step.read_errors(path) == [pytest.approx(2.004e-9), None, pytest.approx(1.5e-9)]
    path.write_text("cycle,error_ns\n0,two\n")
    with pytest.raises(ValueError):
        step.read_errors(path)
    path.write_text("cycle,phase\n0,2\n")
    with pytest.raises(ValueError):
        step.read_errors(path)
    with pytest.raises(ValueError):
        step.read_errors(tmp_path / "none.csv")
