import math

import pytest

from model import budget


def test_q_scale_at_1e12():
    assert budget.q_scale(1e-12) == pytest.approx(7.034, abs=0.002)
    assert budget.q_function(budget.q_scale(1e-9)) == pytest.approx(1e-9, rel=1e-6)


def test_required_margin_adds_noise_and_jitter_in_power_plus_a_step():
    assert budget.required_margin_mv(0.0) == pytest.approx(7.034 * 1.5 + 2.5, abs=0.01)
    assert budget.required_margin_mv(200.0) == pytest.approx(7.034 * math.hypot(1.5, 2.0) + 2.5, abs=0.01)


def test_cosine_sub_eye_of_the_plan():
    half = budget.cosine_half_width(80.0, 0.50)
    assert half == pytest.approx(0.176, abs=0.002)
    assert budget.sinusoidal_tolerance_uipp(half) == pytest.approx(0.128, abs=0.004)


def test_half_the_height_or_width_gives_a_different_answer():
    assert budget.cosine_half_width(40.0, 0.50) < 0.170
    assert budget.cosine_half_width(80.0, 0.25) < 0.09
    assert budget.cosine_half_width(160.0, 0.50) > 0.179


def test_error_probability_at_the_q_scale():
    margin = budget.q_scale() * budget.sigma_mv(100.0)
    assert budget.error_probability(margin, 100.0) == pytest.approx(1e-12, rel=1e-3)
    assert budget.error_probability(margin / 2, 100.0) > 1e-5


def test_closed_or_garbled_input_fails():
    with pytest.raises(budget.BudgetError):
        budget.cosine_half_width(-5.0, 0.5)
    with pytest.raises(budget.BudgetError):
        budget.cosine_half_width(80.0, 0.0)
    with pytest.raises(budget.BudgetError):
        budget.q_scale(0.0)
    with pytest.raises(budget.BudgetError):
        budget.sinusoidal_tolerance_uipp(0.2, peaking=0.0)


def test_an_eye_too_small_for_the_margin_has_no_usable_width():
    assert budget.cosine_half_width(10.0, 0.5) == 0.0
    assert budget.sinusoidal_tolerance_uipp(0.05) == 0.0
