import numpy as np
import pytest

from benches.sscg.agreement import model_error_pct
from benches.sscg.measure import MeasurementError

CYCLES = 200
TIME = np.arange(CYCLES) * 40e-9
STEP = 500e-12


def response(tau, static=40e-12):
    return static + (STEP - static) * np.exp(-TIME / tau)


def test_equal_responses_agree_exactly():
    assert model_error_pct(response(1e-6), response(1e-6), STEP) == 0.0


def test_a_known_difference_in_percent_of_the_step():
    # A model 50 ps above the transistors throughout is 10 % of a 500 ps step.
    assert model_error_pct(response(1e-6), response(1e-6) + 50e-12, STEP) == pytest.approx(10.0)


def test_a_slower_model_is_caught_in_either_order():
    # Twice the settling time constant: the largest gap is about a quarter of the step.
    slow, fast = response(2e-6), response(1e-6)
    gap = 100 * np.max(np.abs(slow - fast)) / STEP
    assert gap > 20
    assert model_error_pct(fast, slow, STEP) == pytest.approx(gap)
    assert model_error_pct(slow, fast, STEP) == pytest.approx(gap)


def test_a_swapped_sign_is_caught():
    assert model_error_pct(response(1e-6), -response(1e-6), STEP) > 150


def test_the_shorter_response_sets_the_length():
    assert model_error_pct(response(1e-6)[:50], response(1e-6), STEP) == 0.0


@pytest.mark.parametrize("model", [response(1e-6)[:10], np.where(TIME > 1e-6, np.nan, response(1e-6))])
def test_a_short_or_holed_response_fails(model):
    with pytest.raises(MeasurementError):
        model_error_pct(response(1e-6), model, STEP)


def test_a_zero_step_fails():
    with pytest.raises(MeasurementError):
        model_error_pct(response(1e-6), response(1e-6), 0.0)
