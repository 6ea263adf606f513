"""Sub-eye height and sampling margin from slicer-input samples taken at the sampling instants."""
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
