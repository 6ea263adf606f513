"""Each CTLE code's isolated pulse, corrected by a least-squares fit to a burst through the same front end.

The isolated pulse holds the tail and the channel's reflection, and a lone symbol from a settled
level misses the CTLE's large-signal response. At each of PHASES phases a UI the fit takes the
cursors from one UI before to three UI after the lock instant h(1) = h(0), and one gain on the
rest of the isolated pulse, from a short burst of precoded PRBS9 at the lane's swing. The lane's
own PRBS7 record is never fitted, so it stays a test of the model.
"""
import numpy as np

from benchlib import measure

PHASES = 50
TAPS = (-1, 0, 1, 2, 3)
UNKNOWNS = len(TAPS) + 1
MIN_EQUATIONS_PER_UNKNOWN = 6
# condition number of the equations with every column scaled to unit length: a burst that is
# constant or alternating gives a singular fit
LARGEST_CONDITION = 20.0
LOCK_TOLERANCE = 0.01e-12
LOCK_ITERATIONS = 5


class FitError(measure.MeasurementError):
    pass


def _pulse(t, mv, name):
    try:
        t, mv = measure._trace(t, mv, name)
    except measure.MeasurementError as error:
        raise FitError(str(error)) from None
    if np.any(np.diff(t) <= 0):
        raise FitError(f"{name}: time does not rise")
    return t, mv


def _symbols(symbols):
    w = np.asarray(symbols)
    if w.ndim != 1 or w.size == 0 or not np.all((w == 1) | (w == -1)):
        raise FitError("burst symbols must be a sequence of +1 and -1")
    return w.astype(float)


def held(w, index):
    """w at each index, 0 before the first symbol and the last symbol held after the end."""
    index = np.asarray(index)
    return np.where(index < 0, 0.0, w[np.clip(index, 0, w.size - 1)])


def superpose(tau, pulse, symbols, times, ui):
    """sum over n of w[n] p(t - n ui), for times after symbol 0's launch, with tau the pulse's time after its launch.

    Before the first symbol the source rests at its midpoint, and after the last it holds that level.
    """
    tau, pulse = _pulse(tau, pulse, "pulse")
    w = _symbols(symbols)
    times = np.asarray(times, dtype=float)
    last = np.floor((times - tau[0]) / ui).astype(int)
    back = np.arange(int(np.ceil((tau[-1] - tau[0]) / ui)) + 2)
    n = last[:, None] - back[None, :]
    taps = np.interp(times[:, None] - n * ui, tau, pulse, left=0.0, right=0.0)
    return (taps * held(w, n)).sum(axis=1)


def rms_residual(t, v_mv, tau, pulse, symbols, launch, ui, start, stop, points=PHASES):
    """rms difference in mV between a record and the superposed pulse, points a UI from start to stop.

    Symbol 0 leaves the source at launch, and t, start and stop are on the record's time base.
    """
    t, v_mv = _pulse(t, v_mv, "record")
    if not t[0] <= start < stop <= t[-1]:
        raise FitError(f"window {start:.4g} to {stop:.4g} s is empty or outside the record")
    times = np.arange(start, stop, ui / points)
    model = superpose(tau, pulse, symbols, times - launch, ui)
    return float(np.sqrt(np.mean((np.interp(times, t, v_mv) - model) ** 2)))


def fit_phase(tau, pulse, w, record_t, record_mv, burst_at, instant, ui):
    """Taps at instant + k ui for k in TAPS and the gain on the rest, fitted at one instant after launch.

    Returns the taps, the gain, the rms residual and the condition number of the equations.
    """
    count = w.size
    if count < MIN_EQUATIONS_PER_UNKNOWN * UNKNOWNS:
        raise FitError(f"{count} burst symbols give {count / UNKNOWNS:.1f} equations per unknown, "
                       f"fewer than {MIN_EQUATIONS_PER_UNKNOWN}")
    first = int(np.floor((tau[0] - instant) / ui))
    last = int(np.ceil((tau[-1] - instant) / ui))
    cursors = np.arange(first, last + 1)
    rest = np.interp(instant + cursors * ui, tau, pulse, left=0.0, right=0.0)
    rest[np.isin(cursors, TAPS)] = 0.0

    n = np.arange(count)
    samples = burst_at + instant + n * ui
    if samples[0] < record_t[0] or samples[-1] > record_t[-1]:
        raise FitError(f"the burst record covers {record_t[0]:.4g} to {record_t[-1]:.4g} s, "
                       f"not its samples from {samples[0]:.4g} to {samples[-1]:.4g} s")
    observed = np.interp(samples, record_t, record_mv)
    columns = [held(w, n - k) for k in TAPS]
    columns.append((held(w, n[:, None] - cursors[None, :]) * rest).sum(axis=1))
    matrix = np.column_stack(columns)
    norms = np.linalg.norm(matrix, axis=0)
    condition = float(np.linalg.cond(matrix / norms)) if np.all(norms > 0) else np.inf
    if not condition <= LARGEST_CONDITION:
        raise FitError(f"the burst's equations have a condition number of {condition:.3g}, so its symbols are garbled")
    solution, *_ = np.linalg.lstsq(matrix, observed, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - observed) ** 2)))
    return solution[:-1], float(solution[-1]), residual, condition


def corrected_at(tau, pulse, w, record_t, record_mv, burst_at, lock, ui):
    """The corrected pulse on a grid of PHASES points a UI through the lock, with the fit's figures.

    Phase j covers the instants lock + (j + k PHASES) ui / PHASES, for j from -PHASES/2 to PHASES/2 - 1.
    """
    step = ui / PHASES
    half = PHASES // 2
    fitted = {}
    for j in range(-half, PHASES - half):
        fitted[j] = fit_phase(tau, pulse, w, record_t, record_mv, burst_at, lock + j * step, ui)

    m = np.arange(int(np.ceil((tau[0] - lock) / step)), int(np.floor((tau[-1] - lock) / step)) + 1)
    grid = lock + m * step
    values = np.interp(grid, tau, pulse)
    phase = (m + half) % PHASES - half
    cursor = (m - phase) // PHASES
    for index, (j, k) in enumerate(zip(phase, cursor)):
        taps, gain = fitted[j][0], fitted[j][1]
        values[index] = taps[TAPS.index(k)] if k in TAPS else gain * values[index]
    figures = {"gain_min": min(f[1] for f in fitted.values()), "gain_max": max(f[1] for f in fitted.values()),
               "residual_mv": float(np.sqrt(np.mean([f[2] ** 2 for f in fitted.values()]))),
               "condition_max": max(f[3] for f in fitted.values()),
               "equations_per_unknown": w.size / UNKNOWNS}
    return grid, values, figures


def correct(tau, pulse, symbols, record_t, record_mv, burst_at, ui):
    """The corrected pulse (on tau's time base), its figures and the lock instants of each round.

    tau and pulse are the isolated pulse after its launch, record_t and record_mv the burst record
    in mV from the operating point, and symbols the burst's +-1 symbols, the first launched at
    burst_at. The fit is anchored at the lock instant, and its result moves the lock, so the fit
    repeats at the new lock until the lock moves less than LOCK_TOLERANCE.
    """
    tau, pulse = _pulse(tau, pulse, "isolated pulse")
    record_t, record_mv = _pulse(record_t, record_mv, "burst record")
    w = _symbols(symbols)
    if not ui > 0:
        raise FitError(f"ui must be positive, got {ui}")
    locks = [measure.lock_instant(tau, pulse, ui)]
    for _ in range(LOCK_ITERATIONS):
        grid, values, figures = corrected_at(tau, pulse, w, record_t, record_mv, burst_at, locks[-1], ui)
        locks.append(measure.lock_instant(grid, values, ui))
        if abs(locks[-1] - locks[-2]) < LOCK_TOLERANCE:
            return grid, values, dict(figures, locks=locks)
    raise FitError(f"the lock instant still moved {abs(locks[-1] - locks[-2]) * 1e12:.3f} ps "
                   f"after {LOCK_ITERATIONS} fits")
