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


# margin in time

HI, LO = 60.0, -60.0


def ramp_phase(moving, levels_moving, hi=HI, lo=LO):
    """A phase whose steady samples sit at 100, 0 and -100 mV, with symbols moving as moving[k](shift)."""
    def at(shift):
        return np.array([100.0, 0.0, -100.0] + [f(shift) for f in moving])
    return {"at": at, "levels": [2, 0, -2] + list(levels_moving), "hi_mv": hi, "lo_mv": lo}


def test_late_crossing_only():
    found = margins.timing_margin([ramp_phase([lambda t: HI + 10 - 2 * t], [2])])
    assert found.margin_ps == pytest.approx(5.0, abs=0.05)
    assert (found.side, found.phase, found.slicer, found.found) == ("late", 0, "hi", True)
    assert found.early_ps == pytest.approx(margins.HALF_UI_PS)


def test_early_crossing_only():
    found = margins.timing_margin([ramp_phase([lambda t: HI + 10 + 2 * t], [2])])
    assert found.margin_ps == pytest.approx(5.0, abs=0.05)
    assert (found.side, found.slicer) == ("early", "hi")
    assert found.late_ps == pytest.approx(margins.HALF_UI_PS)


def test_smaller_side_wins_in_both_orders():
    late_7 = ramp_phase([lambda t: HI + 14 - 2 * t], [2])
    early_6 = ramp_phase([lambda t: LO - 12 - 2 * t], [-2])
    found = margins.timing_margin([late_7, early_6])
    assert found.margin_ps == pytest.approx(6.0, abs=0.05)
    assert (found.side, found.phase, found.slicer) == ("early", 1, "lo")
    assert found.late_ps == pytest.approx(7.0, abs=0.05)
    found = margins.timing_margin([early_6, late_7])
    assert (found.side, found.phase) == ("early", 0)

    late_4 = ramp_phase([lambda t: HI + 8 - 2 * t], [2])
    found = margins.timing_margin([early_6, late_4])
    assert found.margin_ps == pytest.approx(4.0, abs=0.05)
    assert (found.side, found.phase, found.slicer) == ("late", 1, "hi")
    assert found.early_ps == pytest.approx(6.0, abs=0.05)
    found = margins.timing_margin([late_4, early_6])
    assert (found.side, found.phase) == ("late", 0)


def test_middle_level_crosses_either_threshold():
    rising = margins.timing_margin([ramp_phase([lambda t: 5 * t], [0])])
    assert rising.margin_ps == pytest.approx(12.0, abs=0.05) and rising.slicer == "hi"
    assert rising.early_ps == pytest.approx(12.0, abs=0.05)
    steeper = margins.timing_margin([ramp_phase([lambda t: 6 * t + 20], [0])])
    assert (steeper.side, steeper.slicer) == ("late", "hi")
    assert steeper.margin_ps == pytest.approx(40 / 6, abs=0.05)
    assert steeper.early_ps == pytest.approx(80 / 6, abs=0.05)


def test_twice_the_slope_halves_the_margin():
    slow = margins.timing_margin([ramp_phase([lambda t: HI + 10 - 2 * t], [2])])
    fast = margins.timing_margin([ramp_phase([lambda t: HI + 10 - 4 * t], [2])])
    assert fast.margin_ps == pytest.approx(slow.margin_ps / 2, abs=0.05)


def test_swapped_thresholds_or_level_sign_close_the_eye():
    moving = [lambda t: HI + 10 - 2 * t]
    assert margins.timing_margin([ramp_phase(moving, [2])]).margin_ps > 4.9
    swapped = margins.timing_margin([ramp_phase(moving, [2], hi=LO, lo=HI)])
    assert (swapped.margin_ps, swapped.side) == (0.0, "closed")
    phase = ramp_phase(moving, [2])
    phase["levels"] = [-level for level in phase["levels"]]
    flipped = margins.timing_margin([phase])
    assert (flipped.margin_ps, flipped.side) == (0.0, "closed")


def test_no_crossing_within_the_span_is_flagged():
    found = margins.timing_margin([ramp_phase([], [])])
    assert not found.found
    assert found.margin_ps == pytest.approx(margins.HALF_UI_PS)
    short = margins.timing_margin([ramp_phase([lambda t: HI + 10 - 2 * t], [2])], span_ps=4.0)
    assert not short.found and short.margin_ps == pytest.approx(4.0)


def test_recorded_ramp_crosses_at_its_known_time():
    t_ps = np.arange(0.0, 200.0, 2.5)
    falling = 100.0 - 4.0 * (t_ps - 50.0)
    instants = [50.0, 100.0]
    record = margins.record_at(t_ps, falling, instants)
    assert record(0.0) == pytest.approx([100.0, -100.0])
    phase = {"at": lambda s: np.concatenate([record(s), [0.0]]), "levels": [2, -2, 0], "hi_mv": HI, "lo_mv": LO}
    found = margins.timing_margin([phase])
    # the level-2 sample reaches 60 mV 10 ps late and the level -2 one -60 mV 10 ps early
    assert found.late_ps == pytest.approx(10.0, abs=0.05)
    assert found.early_ps == pytest.approx(10.0, abs=0.05)
    assert found.side == "late"


def test_garbled_or_missing_record_fails():
    t_ps = np.arange(0.0, 200.0, 2.5)
    v = np.sin(t_ps / 20.0) * 100.0
    with pytest.raises(margins.MarginError):
        margins.record_at(t_ps, np.where(t_ps > 100.0, np.nan, v), [50.0])
    with pytest.raises(margins.MarginError):
        margins.record_at(t_ps[::-1], v, [50.0])
    with pytest.raises(margins.MarginError):
        margins.record_at(np.concatenate([t_ps[:10], t_ps[9:]]), np.concatenate([v[:10], v[9:]]), [50.0])
    with pytest.raises(margins.MarginError):
        margins.record_at(t_ps, v[:-1], [50.0])
    with pytest.raises(margins.MarginError):
        margins.record_at(t_ps, v, [])
    with pytest.raises(margins.MarginError):
        margins.record_at(t_ps, v, [190.0])(31.25)

    moving = [lambda t: HI + 10 - 2 * t]
    with pytest.raises(margins.MarginError):
        margins.timing_margin([])
    no_middle = ramp_phase(moving, [2])
    no_middle["levels"] = [2, 2, -2, 2]
    with pytest.raises(margins.MarginError):
        margins.timing_margin([no_middle])
    missing = ramp_phase(moving, [2])
    del missing["lo_mv"]
    with pytest.raises(margins.MarginError):
        margins.timing_margin([missing])
    short = ramp_phase(moving, [2])
    short["at"] = lambda t: np.array([100.0, 0.0, -100.0])
    with pytest.raises(margins.MarginError):
        margins.timing_margin([short])
    broken = ramp_phase([lambda t: np.nan if t > 3 else HI + 10], [2])
    with pytest.raises(margins.MarginError):
        margins.timing_margin([broken])
    with pytest.raises(margins.MarginError):
        margins.timing_margin([ramp_phase(moving, [2])], step_ps=0.0)
