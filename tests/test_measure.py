import numpy as np
import pytest

from benchlib import measure
from benchlib.measure import MeasurementError

UI = 62.5e-12
VDD = 0.7


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=np.int8)


def precode(x):
    w = np.empty(len(x), dtype=int)
    previous = 0
    for n, bit in enumerate(x):
        previous ^= int(bit)
        w[n] = previous
    return 2 * w - 1


def raised_cosine(x, beta=0.4):
    denominator = 1 - (2 * beta * x) ** 2
    near = np.abs(denominator) < 1e-9
    ratio = np.sinc(x) * np.cos(np.pi * beta * x) / np.where(near, 1.0, denominator)
    return np.where(near, np.pi / 4 * np.sinc(1 / (2 * beta)), ratio)


def cursor_pulse(taps, t0=200e-12):
    t = np.arange(-600e-12, 1200e-12, 0.05e-12)
    pulse = sum(value * raised_cosine((t - t0) / UI - k) for k, value in taps.items())
    return t, pulse


def triangle(rise, fall, peak=300e-12):
    t = np.arange(0.0, 800e-12, 0.05e-12)
    pulse = np.interp(t, [peak - rise, peak, peak + fall], [0.0, 1.0, 0.0])
    return t, pulse


# cursors and lock point

def test_cursors_of_raised_cosine_pulse():
    taps = {-1: 0.05, 0: 1.0, 1: 0.9, 2: -0.12, 3: 0.03}
    t, pulse = cursor_pulse(taps)
    assert measure.cursors(t, pulse, UI, 200e-12) == pytest.approx(list(taps.values()), abs=2e-3)
    assert measure.cursors(t, pulse, UI, 200e-12 + UI)[:3] == pytest.approx([1.0, 0.9, -0.12], abs=2e-3)


def test_cursors_outside_record_raise():
    t, pulse = cursor_pulse({0: 1.0})
    with pytest.raises(MeasurementError):
        measure.cursors(t, pulse, UI, t[-1] - 2 * UI)
    with pytest.raises(MeasurementError):
        measure.cursors(t, pulse[:-1], UI, 200e-12)


@pytest.mark.parametrize("rise, fall", [(40e-12, 100e-12), (100e-12, 40e-12)])
def test_lock_instant_of_triangle(rise, fall):
    t, pulse = triangle(rise, fall)
    expected = 300e-12 - rise + rise * (rise + fall - UI) / (rise + fall)
    found = measure.lock_instant(t, pulse, UI)
    assert found == pytest.approx(expected, abs=0.02e-12)
    assert np.interp(found + UI, t, pulse) == pytest.approx(np.interp(found, t, pulse), abs=1e-6)


def test_lock_instant_of_duobinary_pulse():
    t, pulse = cursor_pulse({0: 1.0, 1: 1.0})
    found = measure.lock_instant(t, pulse, UI)
    assert found == pytest.approx(200e-12, abs=0.05e-12)
    assert measure.cursors(t, pulse, UI, found) == pytest.approx([0, 1, 1, 0, 0], abs=2e-3)


def test_lock_instant_rejects_bad_pulses():
    t, pulse = triangle(40e-12, 100e-12)
    with pytest.raises(MeasurementError):
        measure.lock_instant(t, -pulse, UI)
    with pytest.raises(MeasurementError):
        measure.lock_instant(t[t < 320e-12], pulse[t < 320e-12], UI)
    garbled = pulse.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        measure.lock_instant(t, garbled, UI)


# ctle code

CTLE_SHAPES = [
    ({-1: 0.10, 2: 0.05}, 1.70),
    ({2: 0.30, 3: -0.10}, 1.20),
    ({-1: -0.02, 3: 0.01}, 1.94),
]


@pytest.mark.parametrize("order, best", [((0, 1, 2), 2), ((2, 1, 0), 0), ((1, 2, 0), 1)])
def test_ctle_code_with_widest_opening(order, best):
    responses = {}
    for code, shape in enumerate(order):
        extra, _ = CTLE_SHAPES[shape]
        responses[code] = cursor_pulse({0: 1.0, 1: 1.0, **extra})
    chosen, figures = measure.choose_ctle_code(responses, UI)
    assert chosen == best
    for code, shape in enumerate(order):
        assert figures[code].opening == pytest.approx(CTLE_SHAPES[shape][1], abs=5e-3)
        assert figures[code].level == pytest.approx(2.0, abs=5e-3)


def test_ctle_code_needs_responses():
    with pytest.raises(MeasurementError):
        measure.choose_ctle_code({}, UI)


# interpolator code

def test_pi_code_across_the_wrap():
    instants = (200.0 + np.arange(64) * 250.0 / 64) % 250.0
    assert measure.choose_pi_code(instants, 249.5)[0] == 13
    assert measure.choose_pi_code(instants, 0.2)[0] == 13
    assert measure.choose_pi_code(instants, 245.5)[0] == 12
    code, error = measure.choose_pi_code(instants, 249.5)
    assert error == pytest.approx(1.28125)
    assert measure.choose_pi_code(instants[::-1], 249.5)[0] == 50


def test_pi_code_ties_within_the_tolerance_go_to_the_lowest_code():
    instants = 30.0 + np.arange(64) * 250.0 / 64
    instants[32] += 0.15
    target = 30.0 + 3 * 62.5 + 0.1
    assert measure.choose_pi_code(instants, target, period_ps=62.5)[0] == 32
    code, error = measure.choose_pi_code(instants, target, period_ps=62.5, tie_ps=0.5)
    assert (code, error) == (0, pytest.approx(-0.1))
    instants[32] += 0.4
    assert measure.choose_pi_code(instants, target, period_ps=62.5)[0] == 0
    assert measure.choose_pi_code(instants[::-1], target, period_ps=62.5, tie_ps=0.5)[0] == 15
    with pytest.raises(MeasurementError):
        measure.choose_pi_code(instants, target, tie_ps=-1.0)


def test_pi_code_rejects_bad_tables():
    instants = np.arange(64) * 250.0 / 64
    with pytest.raises(MeasurementError):
        measure.choose_pi_code(instants[:63], 10.0)
    instants[5] = np.nan
    with pytest.raises(MeasurementError):
        measure.choose_pi_code(instants, 10.0)


# threshold codes

def test_threshold_codes_without_offsets():
    codes = measure.threshold_codes(150.0, 2.5)
    assert codes == {"hi": [30] * 4, "lo": [0x80 | 30] * 4, "err": [0] * 4}


def test_threshold_codes_subtract_offsets():
    offsets = {"hi": [5.0, -5.0, 0.0, 0.0], "lo": -3.0, "err": [2.5, -2.5, 0.0, 1.5]}
    codes = measure.threshold_codes(150.0, 2.5, offsets)
    assert codes["hi"] == [28, 32, 30, 30]
    assert codes["lo"] == [0x80 | 29] * 4
    assert codes["err"] == [0x81, 0x01, 0, 0x81]
    assert [measure.threshold_mv(code, 2.5) for code in codes["err"]] == [-2.5, 2.5, 0.0, -2.5]


def test_threshold_codes_out_of_range_or_garbled():
    with pytest.raises(MeasurementError):
        measure.threshold_codes(640.0, 2.5)
    with pytest.raises(MeasurementError):
        measure.threshold_codes(150.0, 2.5, {"lo": 250.0})
    with pytest.raises(MeasurementError):
        measure.threshold_codes(150.0, 2.5, {"hi": [1.0, 2.0]})
    with pytest.raises(MeasurementError):
        measure.threshold_codes(150.0, 2.5, {"high": 1.0})
    assert measure.threshold_codes(635.0, 2.5)["hi"] == [127] * 4


# decoding and error count

def test_decode_three_levels():
    levels = np.array([2, 0, -2, 0, 2, 2, 0])
    hi = (levels > 1).astype(int)
    lo = (levels > -1).astype(int)
    assert measure.decode(hi, lo).tolist() == [0, 1, 0, 1, 0, 0, 1]


def test_decode_rejects_swapped_or_garbled_slicers():
    levels = np.array([2, 0, -2, 0])
    hi = (levels > 1).astype(int)
    lo = (levels > -1).astype(int)
    with pytest.raises(MeasurementError):
        measure.decode(lo, hi)
    with pytest.raises(MeasurementError):
        measure.decode(hi, lo[:3])
    with pytest.raises(MeasurementError):
        measure.decode([0, 2, 0, 1], lo)


@pytest.mark.parametrize("lag", [37, -5, 0])
def test_align_and_count_finds_lag_and_errors(lag):
    sent = prbs7(300)
    received = np.concatenate((np.ones(max(lag, 0), dtype=np.int8), sent[max(-lag, 0):])).copy()
    preamble = 40
    for n in (10, 20):
        received[n + lag] ^= 1
    for n in (60, 61, 200):
        received[n + lag] ^= 1
    errors, compared, found = measure.align_and_count(sent, received, preamble)
    assert (errors, found) == (3, lag)
    assert compared == 300 - preamble


def test_align_and_count_rejects_unrelated_or_short_streams():
    sent = prbs7(300)
    unrelated = np.random.default_rng(7).integers(0, 2, 300)
    with pytest.raises(MeasurementError):
        measure.align_and_count(sent, unrelated, 40)
    with pytest.raises(MeasurementError):
        measure.align_and_count(sent, sent[:90], 40)
    with pytest.raises(MeasurementError):
        measure.align_and_count(sent, np.full(300, 3), 40)


# word capture

def word_bench(words, word_clock=1e-9, edge=20e-12):
    """A 1 GHz word clock rising at k + 0.5 ns and outputs changing 0.3 ns after each rising edge."""
    count = len(words)
    t = np.arange(0.0, (count + 0.5) * word_clock, 1e-12)
    clock_times, clock_levels = [0.0], [0.0]
    for k in range(count):
        rise, fall = (k + 0.5) * word_clock, (k + 1) * word_clock
        clock_times += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        clock_levels += [0.0, VDD, VDD, 0.0]
    clock = np.interp(t, clock_times, clock_levels)

    bits = []
    for bit in range(16):
        times, levels = [0.0], [VDD * (words[0] >> bit & 1)]
        for k in range(1, count):
            change = (k - 0.2) * word_clock
            times += [change - edge / 2, change + edge / 2]
            levels += [VDD * (words[k - 1] >> bit & 1), VDD * (words[k] >> bit & 1)]
        bits.append(np.interp(t, times, levels))
    return t, clock, bits


def test_sample_words_on_rising_edges_bit_zero_first():
    words = [0x0001, 0x8000, 0x1234, 0xFFFE, 0x0F0F]
    t, clock, bits = word_bench(words)
    found = measure.sample_words(t, {"hi": bits, "lo": bits[::-1]}, t, clock, VDD)
    assert found["hi"].tolist() == words
    assert found["lo"].tolist() == [0x8000, 0x0001, 0x2C48, 0x7FFF, 0xF0F0]
    assert measure.sample_words(t, {"hi": bits}, t, clock, VDD, t_from=1.6e-9)["hi"].tolist() == words[2:]


def test_sample_words_rejects_missing_or_unclear_bits():
    t, clock, bits = word_bench([0x0001, 0x8000, 0x1234])
    with pytest.raises(MeasurementError):
        measure.sample_words(t, {"hi": bits[:15]}, t, clock, VDD)
    with pytest.raises(MeasurementError):
        measure.sample_words(t, {"hi": bits[:15] + [None]}, t, clock, VDD)
    with pytest.raises(MeasurementError):
        measure.sample_words(t, {"hi": bits[:15] + [np.full(t.size, VDD / 2)]}, t, clock, VDD)
    with pytest.raises(MeasurementError):
        measure.sample_words(t, {"hi": bits}, t, np.zeros(t.size), VDD)
    with pytest.raises(MeasurementError):
        measure.sample_words(t, {}, t, clock, VDD)


def test_rising_edges_ignore_ringing():
    t = np.linspace(0.0, 4e-9, 4001)
    clock = np.where((t % 1e-9) > 0.5e-9, VDD, 0.0)
    clock[(t > 2.7e-9) & (t < 2.71e-9)] = 0.3
    edges = measure.rising_edges(t, clock, VDD)
    assert edges == pytest.approx([0.5005e-9, 1.5005e-9, 2.5005e-9, 3.5005e-9], abs=1.5e-12)


def test_words_to_stream_oldest_bit_first():
    stream = measure.words_to_stream([0x0001, 0x8000, 0x0012])
    assert stream.size == 48
    assert np.flatnonzero(stream).tolist() == [0, 31, 33, 36]
    with pytest.raises(MeasurementError):
        measure.words_to_stream([0x10000])
    with pytest.raises(MeasurementError):
        measure.words_to_stream([1.5, 2.0])
    with pytest.raises(MeasurementError):
        measure.words_to_stream([])


# sub-eye

def duobinary_wave(w, upper_mv, lower_mv, shaken, jitter_ui, t_first=100e-12, ramp_ui=0.2):
    """Piecewise-linear 1 + D signal whose transitions at the shaken sub-eye alternate by +-jitter."""
    value = {2: upper_mv, 0: 0.0, -2: -lower_mv}
    levels = [value[level] for level in w[1:] + w[:-1]]
    centres = t_first + UI * np.arange(1, len(w))
    times, values = [centres[0] - UI], [levels[0]]
    for n in range(len(levels) - 1):
        pair = {levels[n], levels[n + 1]}
        touched = upper_mv in pair if shaken == "upper" else -lower_mv in pair
        shift = jitter_ui * (1 if n % 2 else -1) if touched and len(pair) == 2 else 0.0
        middle = centres[n] + UI * (0.5 + shift)
        times += [middle - ramp_ui * UI / 2, middle + ramp_ui * UI / 2]
        values += [levels[n], levels[n + 1]]
    times.append(centres[-1] + UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


@pytest.mark.parametrize("upper, lower, shaken, jitter", [(90.0, 120.0, "upper", 0.10), (130.0, 100.0, "lower", 0.15)])
def test_subeye_height_and_width(upper, lower, shaken, jitter):
    w = precode(prbs7(300))
    t, v = duobinary_wave(w, upper, lower, shaken, jitter)
    eye = measure.subeye(t, v, w, UI, 100e-12)
    assert eye.height_mv == pytest.approx(min(upper, lower), abs=0.01)
    assert (eye.upper_mv, eye.lower_mv) == pytest.approx((upper, lower), abs=0.01)
    assert eye.width_ui == pytest.approx(1 - 2 * jitter, abs=0.01)
    assert eye.uis == 299
    assert eye.instant == pytest.approx(100e-12 + UI)


def test_subeye_window_and_misalignment():
    w = precode(prbs7(300))
    t, v = duobinary_wave(w, 90.0, 120.0, "upper", 0.1)
    eye = measure.subeye(t, v, w, UI, 100e-12, t_from=2e-9, t_to=12e-9)
    assert eye.uis == 158
    assert eye.height_mv == pytest.approx(90.0, abs=0.01)
    late = measure.subeye(t, v, w, UI, 100e-12 + UI)
    assert late.height_mv < 0 and late.width_ui == 0.0


def test_subeye_rejects_garbled_symbols():
    w = precode(prbs7(300))
    t, v = duobinary_wave(w, 90.0, 120.0, "upper", 0.1)
    with pytest.raises(MeasurementError):
        measure.subeye(t, v, (w + 1) // 2, UI, 100e-12)
    with pytest.raises(MeasurementError):
        measure.subeye(t, v, np.ones(300, dtype=int), UI, 100e-12)
    with pytest.raises(MeasurementError):
        measure.subeye(t, v[:-1], w, UI, 100e-12)


# energy

def supply_current(periods=12, step=1e-12):
    """5 mA with a 20 mA burst over the first 0.1 ns of each ns, sampled densely in the burst."""
    times, currents = [], []
    for k in range(periods):
        start = k * 1e-9
        burst = np.linspace(start + 1e-12, start + 100e-12, 400)
        quiet = np.arange(start + 101e-12, start + 1e-9, 10 * step)
        times += [start] + burst.tolist() + quiet.tolist()
        currents += [5e-3] + [20e-3] * burst.size + [5e-3] * quiet.size
    return np.array(times), np.array(currents)


def test_energy_of_known_current():
    t, current = supply_current()
    expected = VDD * 6.5e-3 / 16e9 * 1e12
    assert measure.energy_pj_per_bit(t, current, VDD, 0.0, 10e-9) == pytest.approx(expected, rel=1e-3)
    assert measure.energy_pj_per_bit(t, current, VDD, 0.05e-9, 10.05e-9) == pytest.approx(expected, rel=1e-3)
    assert measure.energy_pj_per_bit(t, current, np.full(t.size, VDD), 0.0, 10e-9, 8e9) == pytest.approx(2 * expected, rel=1e-3)


def test_energy_rejects_reversed_sign_or_window():
    t, current = supply_current()
    with pytest.raises(MeasurementError):
        measure.energy_pj_per_bit(t, -current, VDD, 0.0, 10e-9)
    with pytest.raises(MeasurementError):
        measure.energy_pj_per_bit(t, current, VDD, 5e-9, 20e-9)
    with pytest.raises(MeasurementError):
        measure.energy_pj_per_bit(t, current, VDD, 5e-9, 5e-9)
    with pytest.raises(MeasurementError):
        measure.energy_pj_per_bit(t, current[:-1], VDD, 0.0, 10e-9)


def test_code_for_threshold_inverts_a_known_table():
    table = {-127: -300.0, -64: -150.0, 0: 2.0, 64: 154.0, 127: 306.0}
    assert measure.code_for_threshold(table, 78.0) == 32
    assert measure.code_for_threshold(table, -74.0) == 0x80 | 32
    assert measure.code_for_threshold(table, 2.0) == 0


def test_code_for_threshold_follows_the_offset_sign():
    high = {-127: -250.0, 0: 10.0, 127: 270.0}
    low = {-127: -270.0, 0: -10.0, 127: 250.0}
    assert measure.code_for_threshold(high, 10.0) == 0
    assert measure.code_for_threshold(low, 10.0) == 10
    assert measure.code_for_threshold(high, -10.0) == 0x80 | 10


def test_threshold_from_table_is_linear_between_codes_and_inverts_code_for_threshold():
    table = {-64: -130.0, -32: -60.0, 0: 0.0, 32: 62.0, 64: 128.0}
    assert measure.threshold_from_table(16, table) == pytest.approx(31.0)
    assert measure.threshold_from_table(128 + 16, table) == pytest.approx(-30.0)
    assert measure.threshold_from_table(48, table) == pytest.approx(95.0)
    assert measure.threshold_from_table(measure.code_for_threshold(table, 95.0), table) == pytest.approx(95.0)
    assert measure.threshold_from_table(measure.code_for_threshold(table, -95.0), table) == pytest.approx(-95.0)
    with pytest.raises(measure.MeasurementError):
        measure.threshold_from_table(300, table)
    with pytest.raises(measure.MeasurementError):
        measure.threshold_from_table(16, {0: 0.0})


def test_code_for_threshold_rejects_bad_tables():
    with pytest.raises(measure.MeasurementError):
        measure.code_for_threshold({0: 0.0}, 1.0)
    with pytest.raises(measure.MeasurementError):
        measure.code_for_threshold({0: 5.0, 64: 1.0, 127: 300.0}, 100.0)
    with pytest.raises(measure.MeasurementError):
        measure.code_for_threshold({0: 0.0, 127: 300.0}, 400.0)
    with pytest.raises(measure.MeasurementError):
        measure.code_for_threshold({0: 0.0, 127: float("nan")}, 100.0)
