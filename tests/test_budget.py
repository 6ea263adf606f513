import math
from pathlib import Path

import numpy as np
import pytest

from model import budget, params

TYPICAL = Path(__file__).resolve().parent / "cases" / "model_tt.par"


def test_q_scale_at_1e12():
    assert budget.q_scale(1e-12) == pytest.approx(7.034, abs=0.002)
    assert budget.q_function(budget.q_scale(1e-9)) == pytest.approx(1e-9, rel=1e-6)


def test_required_margin_adds_noise_and_jitter_in_power_plus_a_step():
    assert budget.required_margin_mv(0.0) == pytest.approx(7.034 * 1.5 + 2.5, abs=0.01)
    assert budget.required_margin_mv(200.0) == pytest.approx(7.034 * math.hypot(1.5, 2.0) + 2.5, abs=0.01)


def test_error_probability_at_the_q_scale():
    margin = budget.q_scale() * budget.sigma_mv(100.0)
    assert budget.error_probability(margin, 100.0) == pytest.approx(1e-12, rel=1e-3)
    assert budget.error_probability(margin / 2, 100.0) > 1e-5


def test_steep_middle_slope_alone():
    # threshold at 50 mV; 4 mV/ps through 0.625 ps rms adds 2.5 mV rms, so the middle needs
    # 7.034 * hypot(1.5, 2.5) = 20.51 mV and closes at (50 - 20.51) / 4 = 7.37 ps either side
    early, late = budget.window_ps(0.0, 100.0, 4.0, 0.0, 0.5, dac_step_mv=0.0)
    assert (early, late) == pytest.approx((-7.373, 7.373), abs=0.002)
    # one DAC step of 2.5 mV takes 2.5 / 4 ps off each side
    early, late = budget.window_ps(0.0, 100.0, 4.0, 0.0, 0.5, dac_step_mv=2.5)
    assert (early, late) == pytest.approx((-6.748, 6.748), abs=0.002)


def test_flat_outer_slope_alone():
    # threshold at 80 mV; the outer edge needs 7.034 * hypot(1.5, 0.3125) = 10.78 mV and falls
    # 0.5 mV/ps earlier, so it leaves (20 - 10.78) / 0.5 = 18.44 ps early; a flat middle reaches half a UI
    early, late = budget.window_ps(0.0, 100.0, 0.0, 0.5, 0.8, dac_step_mv=0.0)
    assert early == pytest.approx(-18.443, abs=0.002)
    assert late == pytest.approx(31.25)


def test_inner_edges_set_the_margins_and_medians_the_threshold():
    # edges 10 mV inside each median leave the middle 40 mV: (40 - 20.51) / 4 = 4.87 ps
    early, late = budget.window_ps(0.0, 100.0, 4.0, 0.0, 0.5, middle_edge_mv=10.0, outer_edge_mv=90.0, dac_step_mv=0.0)
    assert (early, late) == pytest.approx((-4.873, 4.873), abs=0.002)


def test_twice_the_slope_halves_the_reach_without_jitter():
    for steep in (2.0, 5.0):
        single = budget.window_ps(0.0, 100.0, steep, 0.0, 0.6, rj_ui=0.0)
        double = budget.window_ps(0.0, 100.0, 2 * steep, 0.0, 0.6, rj_ui=0.0)
        assert double == pytest.approx((single[0] / 2, single[1] / 2), rel=1e-9)
    single = budget.window_ps(0.0, 100.0, 0.0, 0.4, 0.8, rj_ui=0.0)
    double = budget.window_ps(0.0, 100.0, 0.0, 0.8, 0.8, rj_ui=0.0)
    assert double[0] == pytest.approx(single[0] / 2, rel=1e-9)


def test_twice_the_middle_slope_with_jitter():
    # 8 mV/ps: 7.034 * hypot(1.5, 5.0) = 36.72 mV, so (50 - 36.72) / 8 = 1.66 ps instead of 7.37
    early, late = budget.window_ps(0.0, 100.0, 8.0, 0.0, 0.5, dac_step_mv=0.0)
    assert (early, late) == pytest.approx((-1.660, 1.660), abs=0.002)


def test_asymmetric_window_in_both_orders():
    # threshold at 85 mV: the middle reaches (85 - 20.51) / 4 = 16.12 ps, the outer edge falling
    # 0.5 mV/ps later leaves (15 - 10.78) / 0.5 = 8.44 ps late
    falling = budget.window_ps(0.0, 100.0, 4.0, -0.5, 0.85, dac_step_mv=0.0)
    assert falling == pytest.approx((-16.123, 8.443), abs=0.002)
    rising = budget.window_ps(0.0, 100.0, 4.0, 0.5, 0.85, dac_step_mv=0.0)
    assert rising == pytest.approx((-8.443, 16.123), abs=0.002)
    # the lower sub-eye: a bottom edge that rises later closes on its threshold late
    lower = budget.window_ps(0.0, -100.0, 4.0, 0.5, 0.85, dac_step_mv=0.0)
    assert lower == pytest.approx((-16.123, 8.443), abs=0.002)
    assert budget.half_window_ui(*falling) == pytest.approx(8.443 / 62.5, abs=1e-4)
    assert budget.half_window_ui(*rising) == pytest.approx(8.443 / 62.5, abs=1e-4)


def test_window_of_both_sub_eyes_takes_the_tighter_edges_in_either_order():
    early_bound = {"middle_mv": 0.0, "outer_mv": 100.0, "middle_edge_mv": 0.0, "outer_edge_mv": 100.0,
                   "middle_slope": 4.0, "outer_slope": 0.5}
    late_bound = dict(early_bound, outer_mv=-100.0, outer_edge_mv=-100.0, middle_slope=3.0)
    for eyes in ({"upper": early_bound, "lower": late_bound}, {"upper": late_bound, "lower": early_bound}):
        early, late = budget.window_at(eyes, 0.85, steps=0)
        assert early == pytest.approx(-8.443, abs=0.002)
        # the lower eye's 3 mV/ps middle: 7.034 * hypot(1.5, 1.875) = 16.89 mV, (85 - 16.89) / 3 = 22.70 ps,
        # its outer rising 0.5 mV/ps later: 8.44 ps
        assert late == pytest.approx(8.443, abs=0.002)
    eyes = {"upper": early_bound, "lower": dict(early_bound, outer_mv=-100.0, outer_edge_mv=-100.0, outer_slope=-0.5)}
    assert budget.window_at(eyes, 0.85, steps=0) == pytest.approx((-8.443, 16.123), abs=0.002)


def test_sinusoid_on_the_half_window():
    # +-9 ps: 2 (0.144 - 0.0625 - 0.03) / 1.3 = 0.079 UIpp
    assert budget.sinusoidal_tolerance_uipp(budget.half_window_ui(-9.0, 9.0)) == pytest.approx(0.0792, abs=1e-4)
    assert budget.sinusoidal_tolerance_uipp(budget.half_window_ui(-9.0, 20.0)) == pytest.approx(0.0792, abs=1e-4)
    assert budget.sinusoidal_tolerance_uipp(budget.half_window_ui(-20.0, 9.0)) == pytest.approx(0.0792, abs=1e-4)
    assert budget.half_window_ui(-11.0, -9.0) == 0.0
    assert budget.sinusoidal_tolerance_uipp(0.05) == 0.0


@pytest.mark.parametrize("changes", [{"noise_mv": -1.5}, {"rj_ui": -0.01}, {"dac_step_mv": -1.0},
                                     {"noise_mv": 0.0, "rj_ui": 0.0}, {"fraction": 0.0}, {"fraction": 1.0},
                                     {"fraction": 1.2}, {"fraction": -0.1}, {"outer_mv": 0.0},
                                     {"outer_edge_mv": -5.0}, {"middle_edge_mv": 120.0}, {"middle_slope": math.nan},
                                     {"outer_mv": math.inf}, {"middle_edge_mv": -10.0}])
def test_garbled_or_closed_input_fails(changes):
    arguments = dict(middle_mv=0.0, outer_mv=100.0, middle_slope=4.0, outer_slope=0.0, fraction=0.6)
    arguments.update(changes)
    with pytest.raises(budget.BudgetError):
        budget.window_ps(**arguments)


def test_an_open_eye_too_small_for_the_margin_has_no_window():
    with pytest.raises(budget.WindowClosed):
        budget.window_ps(0.0, 30.0, 4.0, 0.0, 0.5)
    # an outer edge 5 mV above a threshold at 90 mV needs (10.78 - 5) / 0.5 = 11.56 ps of late shift, so
    # the window lies off the lock instant with a middle slope of 4 mV/ps and closes with one of 8 mV/ps
    late_only = budget.window_ps(0.0, 100.0, 4.0, 0.5, 0.9, dac_step_mv=0.0, outer_edge_mv=95.0)
    assert late_only == pytest.approx((11.557, 17.373), abs=0.002)
    assert budget.half_window_ui(*late_only) == 0.0
    with pytest.raises(budget.WindowClosed):
        budget.window_ps(0.0, 100.0, 8.0, 0.5, 0.9, dac_step_mv=0.0, outer_edge_mv=95.0)
    with pytest.raises(budget.BudgetError):
        budget.half_window_ui(5.0, -5.0)
    with pytest.raises(budget.BudgetError):
        budget.q_scale(0.0)
    with pytest.raises(budget.BudgetError):
        budget.sinusoidal_tolerance_uipp(0.2, peaking=0.0)


def triangle_parameters(height_mv=100.0):
    """A pulse with no cursor but h(0) = h(1) = height / 2, rising and falling at height / UI."""
    grid = np.arange(0.0, 1000.0, 1.0)
    lock = 400.0
    pulse = height_mv * np.clip(1 - np.abs(grid - lock - params.UI_PS / 2) / params.UI_PS, 0.0, None)
    parameters = {"chain_code": np.array([0.0]), "pi_delays_ps": np.linspace(0.0, 246.1, 64),
                  "instants_ps": np.array([100.0, 162.5, 225.0, 287.5]), "clock_start_ps": np.array([50.0]),
                  "tx_start_ps": np.array([300.0]), "pulse_grid_ps": np.array([0.0, 1.0, grid.size]),
                  "lock_ps": np.full(8, lock), "dac_codes": np.array([-127.0, 127.0]), "dac_mv": np.array([-254.0, 254.0])}
    for code in range(8):
        parameters[f"pulse_{code}"] = pulse
    return parameters


def test_levels_and_slopes_of_a_known_pulse():
    # middle samples are (h0' - h1') t w[n] = 2 * 100 / 62.5 = 3.2 mV/ps, the outer levels stay at +-100 mV
    eyes = budget.measure_levels(triangle_parameters(), 5)
    for name, sign in (("upper", 1), ("lower", -1)):
        eye = eyes[name]
        assert eye["middle_mv"] == pytest.approx(0.0, abs=1e-9) and eye["middle_edge_mv"] == pytest.approx(0.0, abs=1e-9)
        assert eye["outer_mv"] == pytest.approx(sign * 100.0) and eye["outer_edge_mv"] == pytest.approx(sign * 100.0)
        assert eye["middle_slope"] == pytest.approx(3.2, rel=1e-6)
        assert eye["outer_slope"] == pytest.approx(0.0, abs=1e-9)
    # twice the pulse doubles the slope
    assert budget.measure_levels(triangle_parameters(200.0), 5)["upper"]["middle_slope"] == pytest.approx(6.4, rel=1e-6)
    # 7.034 * hypot(1.5, 2.0) = 17.59 mV of 50 at one step of 2 mV: (50 - 17.59 - 2) / 3.2 = 9.50 ps
    assert budget.window_at(eyes, 0.5, 1, triangle_parameters()) == pytest.approx((-9.504, 9.504), abs=0.002)
    assert budget.window_at(eyes, 0.5, 0, triangle_parameters()) == pytest.approx((-10.129, 10.129), abs=0.002)


def test_levels_of_a_garbled_code_or_flat_pulse_fail():
    with pytest.raises(budget.BudgetError):
        budget.measure_levels(triangle_parameters(), 8)
    flat = triangle_parameters(0.0)
    eyes = budget.measure_levels(flat, 5)
    with pytest.raises(budget.BudgetError):
        budget.window_at(eyes, 0.5)


def test_typical_parameter_file_has_a_steep_middle_and_a_flat_outer_level():
    eyes = budget.measure_levels(params.read(TYPICAL), 5)
    for eye in eyes.values():
        assert 5.0 < eye["middle_slope"] < 7.0
        assert eye["outer_rms_slope"] < 0.5 and abs(eye["outer_slope"]) < 0.5


def test_table_command(capsys, tmp_path):
    assert budget.main(["--par", str(TYPICAL), "--ctle", "5", "--fractions", "0.5", "0.7"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("python3 -m model.budget --par")
    rows = [line.split() for line in printed if line.startswith(("0.5000", "0.7000"))]
    assert len(rows) == 2 and float(rows[1][-1]) > float(rows[0][-1])
    assert budget.main(["--par", str(tmp_path / "none.par"), "--ctle", "5"]) == 1
    assert budget.main(["--par", str(TYPICAL), "--ctle", "5", "--fractions", "1.5"]) == 1
