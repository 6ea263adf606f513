import numpy as np
import pytest

from benchlib import fit, measure, prbs

from benches.lane import decks, run
from model import corner_bench, params

UI = run.UI
PS = 1e-12
PEAK_AT = 1.38e-9
BURST_AT = 2.8e-9


def bump(tau, centre, height, width):
    return height * np.exp(-(((tau - centre) / width) ** 2))


def isolated(tau):
    """A main pulse with a post-cursor dip, a slow tail and a reflection 36 UI behind."""
    tail = np.where(tau > PEAK_AT, 3.0 * np.exp(-(tau - PEAK_AT) / (12 * UI)) * (1 - np.exp(-(tau - PEAK_AT) / UI)), 0.0)
    return (bump(tau, PEAK_AT, 110.0, 38 * PS) - bump(tau, PEAK_AT + 2.5 * UI, 7.0, 40 * PS) + tail
            + bump(tau, PEAK_AT + 36 * UI, 5.0, 30 * PS))


def true_pulse(tau, gain=0.9, dip=-9.0):
    """The isolated pulse with its rest scaled and a dip before the peak that moves the lock instant."""
    return gain * isolated(tau) + bump(tau, PEAK_AT - 0.3 * UI, dip, 20 * PS)


def burst_record(pulse, symbols, delay=0.0, step=0.5 * PS):
    """The burst's record, from BURST_AT, of a linear front end with the given pulse, launched delay late."""
    tau = np.arange(0.0, PEAK_AT + 44 * UI, 0.25 * PS)
    t = np.arange(BURST_AT, BURST_AT + PEAK_AT + (len(symbols) + 2) * UI, step)
    return t, fit.superpose(tau, pulse(tau), symbols, t - BURST_AT - delay, UI)


def symbols(count=run.BURST_SYMBOLS):
    return run.burst_symbols(count)


@pytest.fixture(scope="module")
def corrected():
    tau = np.arange(0.0, PEAK_AT + 44 * UI, 1 * PS)
    w = symbols()
    return tau, fit.correct(tau, isolated(tau), w, *burst_record(true_pulse, w), BURST_AT, UI)


# known linear response

def test_fit_recovers_a_linear_front_end_within_a_tenth_of_a_millivolt(corrected):
    tau, (grid, values, figures) = corrected
    assert np.max(np.abs(values - true_pulse(grid))) < 0.1
    assert figures["gain_min"] == pytest.approx(0.9, abs=0.002) and figures["gain_max"] == pytest.approx(0.9, abs=0.002)
    assert figures["residual_mv"] < 0.05
    assert figures["equations_per_unknown"] == pytest.approx(run.BURST_SYMBOLS / fit.UNKNOWNS)


def test_fit_follows_the_true_lock_instant_not_the_isolated_one(corrected):
    tau, (grid, values, figures) = corrected
    truth = measure.lock_instant(tau, true_pulse(tau), UI)
    first = measure.lock_instant(tau, isolated(tau), UI)
    assert abs(truth - first) > 0.5 * PS
    assert figures["locks"][0] == pytest.approx(first)
    assert figures["locks"][-1] == pytest.approx(truth, abs=0.05 * PS)
    assert abs(figures["locks"][-1] - figures["locks"][-2]) < fit.LOCK_TOLERANCE


def test_gain_on_the_rest_is_not_taken_from_the_taps():
    tau = np.arange(0.0, PEAK_AT + 44 * UI, 1 * PS)
    w = symbols()
    grid, values, figures = fit.correct(tau, isolated(tau), w, *burst_record(lambda x: true_pulse(x, gain=1.2), w),
                                        BURST_AT, UI)
    assert figures["gain_min"] == pytest.approx(1.2, abs=0.003)
    reflection = np.abs(grid - (PEAK_AT + 36 * UI)) < 30 * PS
    assert values[reflection] == pytest.approx(1.2 * isolated(grid[reflection]), abs=0.02)
    assert values[reflection].max() > 1.15 * 5.0


def test_burst_one_ui_late_moves_the_fitted_taps_one_ui_late(corrected):
    tau, (grid, values, figures) = corrected
    w = symbols()
    late_grid, late_values, late_figures = fit.correct(tau, isolated(tau), w, *burst_record(true_pulse, w, delay=UI),
                                                       BURST_AT, UI)
    assert late_figures["locks"][-1] - figures["locks"][-1] == pytest.approx(UI, abs=0.1 * PS)
    lock, late = figures["locks"][-1], late_figures["locks"][-1]
    taps = np.interp(lock + UI * np.array(fit.TAPS), grid, values)
    late_taps = np.interp(late + UI * np.array(fit.TAPS), late_grid, late_values)
    assert np.max(np.abs(late_taps - taps)) < 0.5


# rejected records

def test_too_few_symbols_for_the_unknowns_fail():
    tau = np.arange(0.0, PEAK_AT + 44 * UI, 1 * PS)
    count = fit.MIN_EQUATIONS_PER_UNKNOWN * fit.UNKNOWNS - 1
    w = symbols(count)
    with pytest.raises(fit.FitError, match="equations per unknown"):
        fit.correct(tau, isolated(tau), w, *burst_record(true_pulse, w), BURST_AT, UI)


@pytest.mark.parametrize("pattern", ["constant", "alternating"])
def test_a_burst_without_enough_patterns_fails(pattern):
    tau = np.arange(0.0, PEAK_AT + 44 * UI, 1 * PS)
    w = [1] * 40 if pattern == "constant" else [(-1) ** n for n in range(40)]
    with pytest.raises(fit.FitError, match="condition number"):
        fit.correct(tau, isolated(tau), w, *burst_record(true_pulse, w), BURST_AT, UI)


def test_garbled_or_short_records_fail():
    tau = np.arange(0.0, PEAK_AT + 44 * UI, 1 * PS)
    w = symbols()
    t, v = burst_record(true_pulse, w)
    broken = v.copy()
    broken[100] = np.nan
    for args in ((t, broken, w), (t[: t.size // 2], v[: t.size // 2], w), (t, v[:-1], w), (t[::-1], v[::-1], w),
                 (t, v, [0] + list(w[1:])), (t, v, [])):
        with pytest.raises(fit.FitError):
            fit.correct(tau, isolated(tau), args[2], args[0], args[1], BURST_AT, UI)


# one lock for the lane and the model

def test_lane_and_model_sample_at_the_same_instant_on_the_corrected_lock(corrected, tmp_path):
    tau, (grid, values, figures) = corrected
    launch = 0.05e-9
    pulses = {code: (grid + launch, values) for code in range(8)}
    isolated_lock = figures["locks"][0]
    blocks = {"corner": "tt", "pulses": pulses, "pulse_at_s": launch,
              "dac_table_mv": {-64: -128.0, 0: 0.0, 64: 128.0}, "pi_delays_ps": list(50 + 3.90625 * np.arange(64)),
              "instants_ps": [100.0, 162.5, 225.0, 37.5], "chain_code": 0, "tx_start_s": run.TX_START,
              "pulse_fit": {"symbols": run.BURST_SYMBOLS}}
    run.save_blocks(blocks, tmp_path / "blocks.json")
    blocks = run.load_blocks(tmp_path / "blocks.json")
    values_file = params.read(params.write({key: blocks[key] for key in params.KEYS}, tmp_path / "m.par", "test"))
    for pi_code in (0, 5, 11):
        codes = decks.Codes(3, pi_code, {kind: [0] * 4 for kind in decks.TYPES})
        lock_rel, first = run.deck_timing(blocks, codes)
        assert lock_rel == pytest.approx(figures["locks"][-1], abs=0.01 * PS)
        assert abs(lock_rel - isolated_lock) > 0.5 * PS
        assert values_file["lock_ps"][3] * PS == pytest.approx(lock_rel, abs=0.01 * PS)
        phases = corner_bench.model_eye(values_file, {"ctle": 3, "mean": pi_code})
        lane_offset = first - run.TX_START - lock_rel
        assert phases[0]["offset_ps"] * PS == pytest.approx(lane_offset, abs=0.1 * PS)


# residual against a record

def test_superposition_rests_at_zero_before_the_first_symbol_and_holds_the_last():
    tau = np.arange(0.0, 2e-9, 1 * PS)
    pulse = isolated(tau)
    times = np.arange(0.0, 1.9e-9, 3 * PS)
    step = sum(isolated(times - n * UI) for n in range(40))
    assert fit.superpose(tau, pulse, [1], times, UI) == pytest.approx(step, abs=0.05)
    assert fit.superpose(tau, pulse, [1, -1], times, UI) == pytest.approx(2 * isolated(times) - step, abs=0.1)
    assert fit.superpose(tau, pulse, [1, -1], times - 2e-9, UI) == pytest.approx(0.0)


def test_rms_residual_of_a_known_sine():
    tau = np.arange(0.0, 2e-9, 1 * PS)
    w = symbols()
    launch = 0.3e-9
    t = np.arange(0.0, launch + 2e-9 + 40 * UI, 0.5 * PS)
    clean = fit.superpose(tau, isolated(tau), w, t - launch, UI)
    window = (launch + 1.4e-9, launch + 1.4e-9 + 32 * UI)
    sine = 6.0 * np.sin(2 * np.pi * (t - window[0]) / (2 * UI))
    assert fit.rms_residual(t, clean, tau, isolated(tau), w, launch, UI, *window) == pytest.approx(0.0, abs=0.1)
    assert fit.rms_residual(t, clean + sine, tau, isolated(tau), w, launch, UI, *window) == pytest.approx(6.0 / np.sqrt(2), rel=0.01)
    with pytest.raises(fit.FitError):
        fit.rms_residual(t, clean, tau, isolated(tau), w, launch, UI, window[0], t[-1] + UI)


# burst sources and records

def test_burst_is_centred_on_the_pulse_low_level_at_the_lane_swing():
    text = prbs.pulse_burst_text([1, 0, 0, 1], 3e-9, t0=0.05e-9)
    lines = text.split("vtxn")
    sides = []
    for part in lines:
        numbers = [float(word) for line in part.splitlines() if line.startswith("+ ") for word in line[2:].split() if word != ")"]
        sides.append(np.array(numbers).reshape(-1, 2))
    p, n = sides
    times = np.array([0.06e-9, 1e-9, 3.03e-9, 3.09e-9, 3.22e-9])
    difference = np.interp(times, *p.T) - np.interp(times, *n.T)
    swing = prbs.SWING / 2
    assert difference == pytest.approx([swing, -swing, 0.0, -2 * swing, 0.0])
    with pytest.raises(ValueError):
        prbs.pulse_burst_text([1, 0], 0.1e-9, t0=0.05e-9)


def test_pulse_and_burst_records_split_at_the_pulse_stop(tmp_path):
    t = np.linspace(0.0, run.burst_stop(), 2000)
    outp = 0.45 + 0.05 * (t > 1e-9) + 0.02 * (t > run.burst_at() + decks.line_delay())
    outn = np.full_like(t, 0.45)
    np.savetxt(tmp_path / "waves.dat", np.column_stack([t, outp, outn]), header="time outp outn", comments="")
    pulse_t, pulse = run.pulse_record(tmp_path)
    burst_t, burst = run.burst_record(tmp_path)
    assert pulse_t[-1] <= run.pulse_stop() < burst_t[0]
    assert pulse[-1] == pytest.approx(25.0) and burst[-1] == pytest.approx(70.0)
    assert run.burst_at() + decks.line_delay() >= run.pulse_stop()
    np.savetxt(tmp_path / "waves.dat", np.column_stack([t, outp, outn])[t < run.burst_stop() - 0.1e-9],
               header="time outp outn", comments="")
    with pytest.raises(measure.MeasurementError):
        run.burst_record(tmp_path)


def test_burst_cpu_is_the_share_of_time_points_after_the_pulse(tmp_path):
    t = np.concatenate([np.linspace(0.0, run.pulse_stop(), 300), np.linspace(run.pulse_stop() + 1e-12, run.burst_stop(), 100)])
    np.savetxt(tmp_path / "waves.dat", np.column_stack([t, t, t]), header="time outp outn", comments="")
    total, burst = run.burst_cpu(tmp_path, "Total analysis time (seconds) = 8.0\n")
    assert total == 8.0 and burst == pytest.approx(2.0)
    with pytest.raises(measure.MeasurementError):
        run.burst_cpu(tmp_path, "no statistics\n")


def test_prbs9_period_balance_and_taps():
    bits = prbs.prbs9(2 * 511)
    assert bits[:511] == bits[511:] and sum(bits[:511]) == 256
    assert all(bits[n] == bits[n - 9] ^ bits[n - 5] for n in range(9, 600))
    assert len({tuple(bits[n:n + 9]) for n in range(511)}) == 511
    with pytest.raises(ValueError):
        prbs.prbs9(10, 512)
