"""Sub-eye height and sampling margin from slicer-input samples taken at the sampling instants."""
import math
from dataclasses import dataclass

import numpy as np

LEVELS = (2, 0, -2)
HALF_UI_PS = 31.25
# scan step and bisection end for the margin in time; the slicer input moves too slowly to cross a
# threshold and come back within one step
SCAN_STEP_PS = 0.25
RESOLUTION_PS = 0.01


class MarginError(ValueError):
    pass


def bounds(samples_mv, levels):
    """Inner edges of both sub-eyes: lowest top sample, highest and lowest middle, highest bottom.

    levels holds w[n] + w[n-1] of each sample's UI (2, 0 or -2).
    """
    samples = np.asarray(samples_mv, dtype=float)
    levels = np.asarray(levels)
    if samples.ndim != 1 or samples.shape != levels.shape or samples.size == 0:
        raise MarginError(f"{samples.shape} samples against {levels.shape} levels")
    if not np.all(np.isfinite(samples)):
        raise MarginError("samples are not finite")
    if not np.all(np.isin(levels, LEVELS)):
        raise MarginError("levels other than 2, 0 and -2")
    groups = {level: samples[levels == level] for level in LEVELS}
    empty = [level for level, group in groups.items() if group.size == 0]
    if empty:
        raise MarginError(f"no samples at level {empty[0]}")
    return {"top": float(groups[2].min()), "middle_high": float(groups[0].max()),
            "middle_low": float(groups[0].min()), "bottom": float(groups[-2].max())}


def height(samples_mv, levels):
    """The smaller sub-eye's height in mV; negative when it is closed."""
    edge = bounds(samples_mv, levels)
    return min(edge["top"] - edge["middle_high"], edge["middle_low"] - edge["bottom"])


def sampling_margin(phases):
    """Smallest distance from a data slicer's threshold to the nearer edge of its sub-eye, worst over phases.

    phases is a list of dicts with samples_mv and levels (that phase's samples at its own instant)
    and hi_mv and lo_mv (the thresholds of its data slicers as input-referred levels). A threshold
    outside its sub-eye gives a negative margin. Returns the margin in mV, the phase and the slicer.
    """
    if not phases:
        raise MarginError("no phases")
    worst = None
    for index, phase in enumerate(phases):
        try:
            edge = bounds(phase["samples_mv"], phase["levels"])
            hi, lo = float(phase["hi_mv"]), float(phase["lo_mv"])
        except KeyError as missing:
            raise MarginError(f"phase {index}: no {missing}") from None
        if not (np.isfinite(hi) and np.isfinite(lo)):
            raise MarginError(f"phase {index}: thresholds are not finite")
        for kind, value in (("hi", min(hi - edge["middle_high"], edge["top"] - hi)),
                            ("lo", min(lo - edge["bottom"], edge["middle_low"] - lo))):
            if worst is None or value < worst[0]:
                worst = (value, index, kind)
    return worst


@dataclass(frozen=True)
class Timing:
    """Sampling margin in time: the nearer crossing and the phase, slicer and side that set it.

    early_ps and late_ps are magnitudes. A side without a crossing within span_ps holds span_ps, so
    found is false when neither side crossed and margin_ps is then a lower bound, not a figure.
    margin_ps is 0 when a decision is already wrong at the locked instant.
    """
    margin_ps: float
    phase: int
    slicer: str
    side: str
    early_ps: float
    late_ps: float
    found: bool
    span_ps: float


def record_at(t_ps, v_mv, instants_ps):
    """Samples of a recorded waveform at the given instants, each moved by a shift in ps.

    The record is interpolated linearly. A shift that takes an instant outside the record raises,
    because the interpolation would otherwise hold the end value.
    """
    t_ps, v_mv = np.asarray(t_ps, dtype=float), np.asarray(v_mv, dtype=float)
    instants_ps = np.asarray(instants_ps, dtype=float)
    if t_ps.ndim != 1 or t_ps.shape != v_mv.shape or t_ps.size < 2:
        raise MarginError(f"{t_ps.shape} times against {v_mv.shape} values")
    if not (np.all(np.isfinite(t_ps)) and np.all(np.isfinite(v_mv)) and np.all(np.isfinite(instants_ps))):
        raise MarginError("the record or its instants are not finite")
    if np.any(np.diff(t_ps) <= 0):
        raise MarginError("the record's time does not increase")
    if instants_ps.ndim != 1 or instants_ps.size == 0:
        raise MarginError("no instants to sample")

    def at(shift_ps):
        times = instants_ps + shift_ps
        if times.min() < t_ps[0] or times.max() > t_ps[-1]:
            raise MarginError(f"a shift of {shift_ps:+.3f} ps takes an instant outside the record")
        return np.interp(times, t_ps, v_mv)

    return at


def _decision_errors(samples, levels, hi, lo):
    """The slicer ("hi" before "lo") that decides wrongly on these samples, or None."""
    wrong_hi = ((levels == 2) & (samples < hi)) | ((levels == 0) & (samples > hi))
    wrong_lo = ((levels == -2) & (samples > lo)) | ((levels == 0) & (samples < lo))
    if np.any(wrong_hi):
        return "hi"
    if np.any(wrong_lo):
        return "lo"
    return None


def _checked_phases(phases):
    checked = []
    for index, phase in enumerate(phases):
        try:
            at, levels = phase["at"], np.asarray(phase["levels"])
            hi, lo = float(phase["hi_mv"]), float(phase["lo_mv"])
        except KeyError as missing:
            raise MarginError(f"phase {index}: no {missing}") from None
        if not callable(at):
            raise MarginError(f"phase {index}: its samples are not a function of the shift")
        if not (np.isfinite(hi) and np.isfinite(lo)):
            raise MarginError(f"phase {index}: thresholds are not finite")
        if levels.ndim != 1 or not np.all(np.isin(levels, LEVELS)):
            raise MarginError(f"phase {index}: levels other than 2, 0 and -2")
        empty = [level for level in LEVELS if not np.any(levels == level)]
        if empty:
            raise MarginError(f"phase {index}: no samples at level {empty[0]}")
        checked.append((at, levels, hi, lo))
    return checked


def _first_wrong(checked, shift_ps):
    """(phase, slicer) of the first wrong decision at this shift of every instant, or None."""
    for index, (at, levels, hi, lo) in enumerate(checked):
        samples = np.asarray(at(shift_ps), dtype=float)
        if samples.shape != levels.shape:
            raise MarginError(f"phase {index}: {samples.shape} samples against {levels.shape} levels at {shift_ps:+.3f} ps")
        if not np.all(np.isfinite(samples)):
            raise MarginError(f"phase {index}: samples are not finite at {shift_ps:+.3f} ps")
        slicer = _decision_errors(samples, levels, hi, lo)
        if slicer is not None:
            return index, slicer
    return None


def _crossing(checked, sign, span_ps, step_ps, resolution_ps):
    """Magnitude of the first shift on one side with a wrong decision, and the phase and slicer, or None."""
    right, steps = 0.0, int(math.ceil(span_ps / step_ps))
    for k in range(1, steps + 1):
        wrong_at = min(k * step_ps, span_ps)
        wrong = _first_wrong(checked, sign * wrong_at)
        if wrong is not None:
            break
        right = wrong_at
    else:
        return None
    while wrong_at - right > resolution_ps:
        middle = 0.5 * (right + wrong_at)
        found = _first_wrong(checked, sign * middle)
        if found is None:
            right = middle
        else:
            wrong_at, wrong = middle, found
    return 0.5 * (right + wrong_at), wrong


def timing_margin(phases, span_ps=HALF_UI_PS, step_ps=SCAN_STEP_PS, resolution_ps=RESOLUTION_PS):
    """Sampling margin in time: the nearest shift of every sampling instant, early or late, at which a decision goes wrong.

    phases is a list of dicts with at (a function of the shift in ps that gives that phase's
    samples in mV, one a symbol, in the same order at every shift), levels (w[n] + w[n-1] of each
    symbol) and hi_mv and lo_mv. A level-2 sample below hi, a level-0 sample above hi or below lo
    and a level -2 sample above lo are wrong. Each side is scanned in step_ps up to span_ps and the
    first wrong step is bisected to resolution_ps. A decision already wrong at the locked instant
    gives a margin of 0 on side "closed", so a closed eye never reads as open. A tie goes to the
    late side.
    """
    if not phases:
        raise MarginError("no phases")
    if not (0 < resolution_ps <= step_ps <= span_ps):
        raise MarginError(f"resolution {resolution_ps} ps, step {step_ps} ps and span {span_ps} ps are not in order")
    checked = _checked_phases(phases)
    wrong = _first_wrong(checked, 0.0)
    if wrong is not None:
        return Timing(0.0, wrong[0], wrong[1], "closed", 0.0, 0.0, True, span_ps)

    late = _crossing(checked, 1.0, span_ps, step_ps, resolution_ps)
    early = _crossing(checked, -1.0, span_ps, step_ps, resolution_ps)
    late_ps = late[0] if late else span_ps
    early_ps = early[0] if early else span_ps
    if late is None and early is None:
        return Timing(span_ps, -1, "", "", span_ps, span_ps, False, span_ps)
    if late is not None and (early is None or late_ps <= early_ps):
        return Timing(late_ps, late[1][0], late[1][1], "late", early_ps, late_ps, True, span_ps)
    return Timing(early_ps, early[1][0], early[1][1], "early", early_ps, late_ps, True, span_ps)


def error_probability(samples_mv, slopes_mv_per_ui, levels, hi_mv, lo_mv, noise_mv, rj_ui):
    """Each sample's probability of a wrong decision from Gaussian noise and random jitter.

    The jitter acts through the sample's own slope and adds to the noise in power. A sample of the
    middle level can cross either threshold, so both tails count.
    """
    samples = np.asarray(samples_mv, dtype=float)
    slopes = np.asarray(slopes_mv_per_ui, dtype=float)
    levels = np.asarray(levels)
    if samples.ndim != 1 or samples.size == 0 or samples.shape != slopes.shape or samples.shape != levels.shape:
        raise MarginError(f"{samples.shape} samples, {slopes.shape} slopes and {levels.shape} levels")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(slopes)) and np.isfinite(hi_mv) and np.isfinite(lo_mv)):
        raise MarginError("samples, slopes or thresholds are not finite")
    if not np.all(np.isin(levels, LEVELS)):
        raise MarginError("levels other than 2, 0 and -2")
    if not (noise_mv > 0 or rj_ui > 0):
        raise MarginError("neither noise nor jitter is given")
    sigma = np.hypot(noise_mv, slopes * rj_ui)
    tail = np.frompyfunc(lambda x: 0.5 * math.erfc(x / math.sqrt(2.0)), 1, 1)
    above = (samples - hi_mv) / sigma
    below = (lo_mv - samples) / sigma
    middle = tail(-above).astype(float) + tail(-below).astype(float)
    return np.where(levels == 2, tail(above).astype(float), np.where(levels == -2, tail(below).astype(float), middle))
