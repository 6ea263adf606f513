import numpy as np
import pytest

from lane import agreement, measure, prbs

UI = agreement.UI


def duobinary_record(w, lock, main_mv=60.0, post_mv=60.0, step=0.5e-12):
    """A slicer input whose symbol n contributes main_mv at its lock point and post_mv one UI later."""
    symbols = 2 * np.array(w) - 1
    t = np.arange(0.0, lock + (len(w) + 2) * UI, step)
    v = np.zeros_like(t)
    for n, s in enumerate(symbols):
        centre = lock + n * UI
        v += s * main_mv * np.clip(1 - np.abs(t - centre) / UI, 0, None)
        v += s * post_mv * np.clip(1 - np.abs(t - centre - UI) / UI, 0, None)
    return t, v


def test_samples_at_the_lock_point_give_the_three_levels():
    w = prbs.precode(prbs.prbs7(200))
    lock = 300e-12
    t, v = duobinary_record(w, lock)
    phases = agreement.phase_samples(t, v, w, lock, [0.0], skip=8)
    samples, levels = phases[0]["samples_mv"], phases[0]["levels"]
    assert np.allclose(samples, 60.0 * levels, atol=0.5)
    assert set(np.unique(levels)) == {-2, 0, 2}


def test_offset_moves_the_instant_and_its_sign_matters():
    w = prbs.precode(prbs.prbs7(200))
    lock = 300e-12
    t, v = duobinary_record(w, lock, main_mv=80.0, post_mv=40.0)
    late, early = agreement.phase_samples(t, v, w, lock, [UI / 4, -UI / 4], skip=8)
    symbols = 2 * np.array(w) - 1
    n = np.arange(8, 8 + late["samples_mv"].size)
    keep = n + 1 < symbols.size
    n, got = n[keep], late["samples_mv"][keep]
    # a quarter UI late the sample holds 3/4 of h0 and 1/4 of h1 from one symbol later
    expected_late = symbols[n] * (0.75 * 80 + 0.25 * 40) + symbols[n - 1] * 0.75 * 40 + symbols[n + 1] * 0.25 * 80
    assert np.allclose(got, expected_late, atol=0.5)
    assert not np.allclose(early["samples_mv"][keep], expected_late, atol=5.0)


def test_height_and_margin_agreement_in_both_orders():
    w = prbs.precode(prbs.prbs7(200))
    lock = 300e-12
    t, v = duobinary_record(w, lock)
    phases = agreement.phase_samples(t, v, w, lock, [0.0, 0.0, 0.0, 0.0], skip=8)
    found = agreement.compare(132.0, 66.0, phases, [60.0] * 4, [-60.0] * 4)
    assert found["lane_height_mv"] == pytest.approx(120.0, abs=1.0)
    assert found["lane_margin_mv"] == pytest.approx(60.0, abs=1.0)
    assert found["height_agreement_pct"] == pytest.approx(10.0, abs=1.0)
    assert found["margin_agreement_pct"] == pytest.approx(10.0, abs=2.0)
    assert agreement.agreement_pct(60.0, 120.0) == pytest.approx(50.0)
    assert agreement.agreement_pct(120.0, 60.0) == pytest.approx(100.0)
    lower = agreement.compare(132.0, 66.0, phases, [60.0, 60.0, 90.0, 60.0], [-60.0] * 4)
    assert lower["lane_margin_mv"] == pytest.approx(30.0, abs=1.0) and lower["margin_phase"] == 2


def test_threshold_through_the_table():
    table = {-64: -130.0, -32: -60.0, 0: 0.0, 32: 62.0, 64: 128.0}
    assert agreement.threshold_mv(16, table) == pytest.approx(31.0)
    assert agreement.threshold_mv(128 + 16, table) == pytest.approx(-30.0)
    assert agreement.threshold_mv(48, table) == pytest.approx(95.0)
    with pytest.raises(measure.MeasurementError):
        agreement.threshold_mv(300, table)
    with pytest.raises(measure.MeasurementError):
        agreement.threshold_mv(16, {0: 0.0})


def test_garbled_or_missing_input_fails():
    w = prbs.precode(prbs.prbs7(100))
    t, v = duobinary_record(w, 300e-12)
    with pytest.raises(measure.MeasurementError):
        agreement.phase_samples(t, v[:-1], w, 300e-12, [0.0], skip=8)
    with pytest.raises(measure.MeasurementError):
        agreement.phase_samples(t, np.where(t > 1e-9, np.nan, v), w, 300e-12, [0.0], skip=8)
    with pytest.raises(measure.MeasurementError):
        agreement.phase_samples(t, v, [2] + list(w[1:]), 300e-12, [0.0], skip=8)
    with pytest.raises(measure.MeasurementError):
        agreement.phase_samples(t, v, w, 300e-12, [1e-6], skip=8)
    with pytest.raises(measure.MeasurementError):
        agreement.agreement_pct(50.0, 0.0)
    with pytest.raises(measure.MeasurementError):
        agreement.agreement_pct(float("nan"), 40.0)
    with pytest.raises(measure.MeasurementError):
        agreement.with_thresholds([{}], [1.0, 2.0], [1.0])
