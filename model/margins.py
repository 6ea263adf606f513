"""Sub-eye height and sampling margin from slicer-input samples taken at the sampling instants."""
import math

import numpy as np

LEVELS = (2, 0, -2)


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
