"""Jitter and noise budget: Q-scale arithmetic, the usable window of two slopes and the sinusoidal jitter left over."""
import argparse
import math
import sys

import numpy as np

BER = 1e-12
NOISE_MV = 1.5
RJ_UI = 0.01
DAC_STEP_MV = 2.5
DITHER_UI = 0.0625
SPACING_UI = 0.03
PEAKING = 1.3
UI_PS = 62.5
SLOPE_STEP_PS = 0.5
FRACTIONS = (0.5, 0.625, 0.6875, 0.7, 0.75)


class BudgetError(ValueError):
    pass


class WindowClosed(BudgetError):
    """An open sub-eye whose threshold leaves no shift with enough margin on both levels."""


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def q_scale(ber=BER):
    """The x at which the Gaussian tail Q(x) equals ber (7.03 at 1e-12)."""
    if not 0 < ber < 0.5:
        raise BudgetError(f"error rate {ber} must lie between 0 and 0.5")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if q_function(middle) > ber:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_mv(slope_mv_per_ui, noise_mv=NOISE_MV, rj_ui=RJ_UI):
    """Noise and random jitter through the local slope, added in power."""
    return math.hypot(noise_mv, slope_mv_per_ui * rj_ui)


def required_margin_mv(slope_mv_per_ui, noise_mv=NOISE_MV, rj_ui=RJ_UI, dac_step_mv=DAC_STEP_MV, ber=BER):
    """The margin a sample needs to be usable: Q-scale times sigma, plus one DAC step."""
    return q_scale(ber) * sigma_mv(slope_mv_per_ui, noise_mv, rj_ui) + dac_step_mv


def error_probability(margin_mv, slope_mv_per_ui, noise_mv=NOISE_MV, rj_ui=RJ_UI):
    """The probability that noise and random jitter carry a sample across a threshold margin_mv away."""
    return q_function(margin_mv / sigma_mv(slope_mv_per_ui, noise_mv, rj_ui))


def _finite(*values):
    return all(isinstance(v, (int, float, np.floating, np.integer)) and math.isfinite(v) for v in values)


def window_ps(middle_mv, outer_mv, middle_slope, outer_slope, fraction, middle_edge_mv=None, outer_edge_mv=None,
              noise_mv=NOISE_MV, rj_ui=RJ_UI, dac_step_mv=DAC_STEP_MV, ber=BER):
    """Early and late edge in ps, from the lock instant, of the shifts at which both levels of a sub-eye stay usable.

    The data threshold sits at middle + fraction * (outer - middle), between the medians. Margins are
    taken from the inner edges when given, else from the medians. The middle level is a transition
    caught halfway, so its edge closes on the threshold at middle_slope (mV/ps) on either side of the
    lock. The outer edge moves at its own signed outer_slope (mV/ps, positive when it rises with a
    later instant), which opens the window on one side and closes it on the other. A level is usable
    where its margin exceeds Q(ber) sqrt(noise^2 + (slope rj)^2) plus one DAC step. The window is cut
    at half a UI either side, where the sample belongs to another symbol.
    """
    middle_edge_mv = middle_mv if middle_edge_mv is None else middle_edge_mv
    outer_edge_mv = outer_mv if outer_edge_mv is None else outer_edge_mv
    if not _finite(middle_mv, outer_mv, middle_slope, outer_slope, fraction, middle_edge_mv, outer_edge_mv, noise_mv,
                   rj_ui, dac_step_mv):
        raise BudgetError("levels, slopes, fraction, noise, jitter and DAC step must be finite numbers")
    if noise_mv < 0 or rj_ui < 0 or dac_step_mv < 0 or noise_mv + rj_ui == 0:
        raise BudgetError(f"noise {noise_mv} mV, jitter {rj_ui} UI and DAC step {dac_step_mv} mV must not be negative, "
                          "and noise or jitter must be given")
    if not 0 < fraction < 1:
        raise BudgetError(f"threshold fraction {fraction} must lie between 0 and 1")
    side = 1.0 if outer_mv > middle_mv else -1.0
    if outer_mv == middle_mv or side * (outer_edge_mv - middle_edge_mv) <= 0:
        raise BudgetError(f"sub-eye from {middle_edge_mv:.2f} to {outer_edge_mv:.2f} mV (medians {middle_mv:.2f} and "
                          f"{outer_mv:.2f} mV) is closed")
    if side * (middle_edge_mv - middle_mv) < 0 or side * (outer_mv - outer_edge_mv) < 0:
        raise BudgetError("an inner edge lies beyond its own median")

    rj_ps = rj_ui * UI_PS
    q = q_scale(ber)
    threshold = middle_mv + fraction * (outer_mv - middle_mv)
    half = UI_PS / 2

    # middle level: margin falls by |slope| per ps either side
    steep = abs(middle_slope)
    spare = side * (threshold - middle_edge_mv) - (q * math.hypot(noise_mv, steep * rj_ps) + dac_step_mv)
    if spare < 0:
        raise WindowClosed(f"the middle level has {spare:.2f} mV of spare margin at the lock instant")
    reach = spare / steep if steep > 0 else half
    early, late = -min(reach, half), min(reach, half)

    # outer level: margin changes linearly with the shift
    spare = side * (outer_edge_mv - threshold) - (q * math.hypot(noise_mv, outer_slope * rj_ps) + dac_step_mv)
    rate = side * outer_slope
    if rate > 0:
        early = max(early, -spare / rate)
    elif rate < 0:
        late = min(late, -spare / rate)
    elif spare < 0:
        raise WindowClosed(f"the flat outer level has {spare:.2f} mV of spare margin")
    if early > late:
        raise WindowClosed(f"the middle level allows {-reach:+.2f} to {reach:+.2f} ps and the outer level does not overlap")
    return early, late


def half_window_ui(early_ps, late_ps):
    """Distance from the lock instant to the nearer window edge, in UI, 0 when the lock lies outside."""
    if not (_finite(early_ps, late_ps) and early_ps <= late_ps):
        raise BudgetError(f"window {early_ps} to {late_ps} ps is not ordered")
    return max(0.0, min(-early_ps, late_ps)) / UI_PS


def sinusoidal_tolerance_uipp(half_width_ui, dither_ui=DITHER_UI, spacing_ui=SPACING_UI, peaking=PEAKING):
    """Peak-to-peak sinusoidal jitter that the usable half-window leaves after dither, spacing and peaking."""
    if half_width_ui < 0 or peaking <= 0:
        raise BudgetError("half-width must not be negative and peaking must be positive")
    return max(0.0, 2 * (half_width_ui - dither_ui - spacing_ui) / peaking)


def lock_eye(parameters, ctle, shift_ps=0.0):
    """Noiseless samples and levels of a precoded PRBS7 record, shift_ps from the lock instant of the code.

    Phase 0 is moved onto the lock instant, so its offset at any interpolator code drops out.
    """
    from model import corner_bench
    codes = {"ctle": ctle, "mean": int(parameters["chain_code"][0])}
    offset = corner_bench.model_eye(parameters, codes)[0]["offset_ps"]
    phase = corner_bench.model_eye(parameters, codes, shift_ps=shift_ps - offset)[0]
    return phase["samples_mv"], phase["levels"]


def measure_levels(parameters, ctle):
    """Medians, inner edges and slopes of both sub-eyes at the lock instant of a CTLE code.

    The middle slope is the rms slope of every middle sample, since the steepest transitions set its
    edge once the instant moves. The outer slope is the signed slope of the sample on the outer inner
    edge.
    """
    if int(ctle) != ctle or not 0 <= int(ctle) < 8:
        raise BudgetError(f"CTLE code {ctle} is not 0 to 7")
    samples, levels = lock_eye(parameters, int(ctle))
    late, _ = lock_eye(parameters, int(ctle), SLOPE_STEP_PS)
    early, _ = lock_eye(parameters, int(ctle), -SLOPE_STEP_PS)
    slopes = (late - early) / (2 * SLOPE_STEP_PS)
    middle = levels == 0
    if not np.all(np.isfinite(samples)) or not all(np.any(levels == level) for level in (2, 0, -2)):
        raise BudgetError(f"CTLE code {ctle}: the eye lacks a level or is not finite")
    steep = float(np.sqrt(np.mean(slopes[middle] ** 2)))
    eyes = {}
    for name, level, pick in (("upper", 2, np.argmin), ("lower", -2, np.argmax)):
        outer = levels == level
        edge = pick(samples[outer])
        inner = np.max if level > 0 else np.min
        eyes[name] = {"middle_mv": float(np.median(samples[middle])), "outer_mv": float(np.median(samples[outer])),
                      "middle_edge_mv": float(inner(samples[middle])), "outer_edge_mv": float(samples[outer][edge]),
                      "middle_slope": steep, "outer_slope": float(slopes[outer][edge]),
                      "outer_rms_slope": float(np.sqrt(np.mean(slopes[outer] ** 2)))}
    return eyes


def dac_step_at(parameters, level_mv):
    """The measured DAC table's step in mV per code at a threshold level."""
    codes = np.asarray(parameters["dac_codes"], dtype=float)
    values = np.asarray(parameters["dac_mv"], dtype=float)
    if codes.size < 2 or codes.shape != values.shape or np.any(np.diff(values) <= 0) or np.any(np.diff(codes) <= 0):
        raise BudgetError("the DAC table needs two codes or more, rising in code and level")
    k = int(np.clip(np.searchsorted(values, level_mv) - 1, 0, codes.size - 2))
    return float((values[k + 1] - values[k]) / (codes[k + 1] - codes[k]))


def window_at(eyes, fraction, steps=1, parameters=None, **options):
    """The window both data slicers leave at a fraction: the overlap of the upper and lower sub-eyes.

    Each threshold takes steps DAC steps, of the measured table at its level when parameters are given.
    """
    early, late = -UI_PS / 2, UI_PS / 2
    for eye in eyes.values():
        threshold = eye["middle_mv"] + fraction * (eye["outer_mv"] - eye["middle_mv"])
        step = dac_step_at(parameters, threshold) if parameters is not None else DAC_STEP_MV
        low, high = window_ps(eye["middle_mv"], eye["outer_mv"], eye["middle_slope"], eye["outer_slope"], fraction,
                              eye["middle_edge_mv"], eye["outer_edge_mv"], dac_step_mv=steps * step, **options)
        early, late = max(early, low), min(late, high)
    if early > late:
        raise WindowClosed("the upper and lower sub-eyes' windows do not overlap")
    return early, late


def _span(window):
    return "closed" if window is None else f"{window[0]:+.1f} to {window[1]:+.1f}"


def _window_or_none(eyes, fraction, parameters, steps):
    try:
        return window_at(eyes, fraction, steps, parameters)
    except WindowClosed:
        return None


def table(path, ctle, fractions=FRACTIONS):
    """The budget's lines for a parameter file at a CTLE code."""
    from model import params
    parameters = params.read(path)
    eyes = measure_levels(parameters, ctle)
    rows = [f"budget of {path} at CTLE code {ctle}: model, noiseless precoded PRBS7 at the lock instant h(1) = h(0), "
            f"{NOISE_MV} mV rms noise, {RJ_UI} UI rms jitter, {BER:g}",
            "sub-eye  middle median  outer median  middle edge  outer edge  middle slope  outer slope  outer rms slope",
            "         mV             mV            mV           mV          mV/ps rms     mV/ps         mV/ps"]
    for name, eye in eyes.items():
        rows.append(f"{name:<8} {eye['middle_mv']:>13.1f} {eye['outer_mv']:>13.1f} {eye['middle_edge_mv']:>12.1f} "
                    f"{eye['outer_edge_mv']:>11.1f} {eye['middle_slope']:>13.2f} {eye['outer_slope']:>+12.3f} "
                    f"{eye['outer_rms_slope']:>16.3f}")
    rows += ["windows in ps from the lock instant, without and with one step of the measured DAC table; the sinusoid is what "
             f"the window with the step leaves after {DITHER_UI} UI of dither, {SPACING_UI} UI of phase spacing and a "
             f"peaking of {PEAKING}",
             "fraction  thresholds mV    window, no DAC step  window, one DAC step  sinusoid UIpp"]
    for fraction in fractions:
        if not 0 < fraction < 1:
            raise BudgetError(f"threshold fraction {fraction} must lie between 0 and 1")
        thresholds = [eye["middle_mv"] + fraction * (eye["outer_mv"] - eye["middle_mv"]) for eye in eyes.values()]
        bare = _window_or_none(eyes, fraction, parameters, 0)
        stepped = _window_or_none(eyes, fraction, parameters, 1)
        tolerance = 0.0 if stepped is None else sinusoidal_tolerance_uipp(half_window_ui(*stepped))
        rows.append(f"{fraction:<9.4f} {thresholds[0]:+6.1f} {thresholds[1]:+6.1f}   {_span(bare):>19}  {_span(stepped):>20}"
                    f"  {tolerance:>13.3f}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.budget")
    parser.add_argument("--par", required=True, help="model parameter file")
    parser.add_argument("--ctle", type=int, required=True, help="CTLE code (0 to 7)")
    parser.add_argument("--fractions", type=float, nargs="+", default=list(FRACTIONS),
                        help="threshold fractions from the middle median to the outer one")
    args = parser.parse_args(argv)
    from model import bench, params
    try:
        rows = table(args.par, args.ctle, args.fractions)
    except (BudgetError, params.ParameterError, bench.BenchError) as error:
        print(f"model.budget: {error}", file=sys.stderr)
        return 1
    print(f"python3 -m model.budget --par {args.par} --ctle {args.ctle} --fractions "
          + " ".join(f"{f:g}" for f in args.fractions))
    for row in rows:
        print(row)
    return 0


if __name__ == "__main__":
    sys.exit(main())
