import numpy as np
import pytest

from model import margins


def eye(top, middle_high, middle_low, bottom, copies=3):
    samples = [top, top + 5, middle_high, middle_low, 0.0, bottom, bottom - 5] * copies
    levels = [2, 2, 0, 0, 0, -2, -2] * copies
    return samples, levels


def test_height_is_the_smaller_sub_eye():
    samples, levels = eye(100.0, 20.0, -10.0, -70.0)
    assert margins.height(samples, levels) == pytest.approx(60.0)
    samples, levels = eye(70.0, 10.0, -20.0, -100.0)
    assert margins.height(samples, levels) == pytest.approx(60.0)
    samples, levels = eye(100.0, 10.0, -20.0, -100.0)
    assert margins.height(samples, levels) == pytest.approx(80.0)


def test_closed_eye_is_negative():
    samples, levels = eye(10.0, 20.0, -20.0, -100.0)
    assert margins.height(samples, levels) == pytest.approx(-10.0)


def test_margin_takes_the_nearer_edge_and_the_worst_phase_in_either_order():
    samples, levels = eye(100.0, 20.0, -20.0, -100.0)
    good = {"samples_mv": samples, "levels": levels, "hi_mv": 60.0, "lo_mv": -60.0}
    high = {"samples_mv": samples, "levels": levels, "hi_mv": 85.0, "lo_mv": -55.0}
    assert margins.sampling_margin([good]) == (pytest.approx(40.0), 0, "hi")
    assert margins.sampling_margin([good, high]) == (pytest.approx(15.0), 1, "hi")
    assert margins.sampling_margin([high, good]) == (pytest.approx(15.0), 0, "hi")
    low = {"samples_mv": samples, "levels": levels, "hi_mv": 60.0, "lo_mv": -30.0}
    assert margins.sampling_margin([good, low]) == (pytest.approx(10.0), 1, "lo")


def test_threshold_outside_the_eye_is_negative():
    samples, levels = eye(100.0, 20.0, -20.0, -100.0)
    outside = {"samples_mv": samples, "levels": levels, "hi_mv": 10.0, "lo_mv": -60.0}
    assert margins.sampling_margin([outside])[0] == pytest.approx(-10.0)


def test_missing_or_garbled_input_fails():
    samples, levels = eye(100.0, 20.0, -20.0, -100.0)
    with pytest.raises(margins.MarginError):
        margins.height(samples, levels[:-1])
    with pytest.raises(margins.MarginError):
        margins.height(samples, [1] * len(samples))
    with pytest.raises(margins.MarginError):
        margins.height([1.0, 2.0], [2, 0])
    with pytest.raises(margins.MarginError):
        margins.height([np.nan] + samples[1:], levels)
    with pytest.raises(margins.MarginError):
        margins.sampling_margin([])
    with pytest.raises(margins.MarginError):
        margins.sampling_margin([{"samples_mv": samples, "levels": levels, "hi_mv": 60.0}])
