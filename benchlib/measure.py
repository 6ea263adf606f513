"""Figures of the lane, taken from pulse responses and simulated waveforms."""
from typing import NamedTuple

import numpy as np

CURSORS = (-1, 0, 1, 2, 3)
PI_CODES = 64
PHASES = 4
MAGNITUDE_MAX = 127
LOW_FRACTION = 0.3
HIGH_FRACTION = 0.7


class MeasurementError(ValueError):
    pass


class CodeFigures(NamedTuple):
    instant: float
    cursors: np.ndarray
    level: float
    residual: float
    opening: float


class SubEye(NamedTuple):
    height_mv: float
    width_ui: float
    upper_mv: float
    lower_mv: float
    instant: float
    uis: int


def _trace(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError(f"{name}: {v.shape} samples against {t.shape} times")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError(f"{name}: samples are not finite")
    if np.any(np.diff(t) < 0):
        raise MeasurementError(f"{name}: time runs backwards")
    return t, v


def _bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name}: expected a non-empty bit stream, got shape {array.shape}")
    if not np.all((array == 0) | (array == 1)):
        raise MeasurementError(f"{name}: values other than 0 and 1")
    return array.astype(np.int8)


def _positive(value, name):
    if not (np.isfinite(value) and value > 0):
        raise MeasurementError(f"{name} must be positive, got {value}")


def wrapped(offset, period):
    """An offset folded into [-period/2, period/2)."""
    return (np.asarray(offset, dtype=float) + period / 2) % period - period / 2


def cursors(t, pulse, ui, t0):
    """The pulse response at t0 + k ui for k = -1 .. 3, in that order."""
    t, pulse = _trace(t, pulse, "pulse")
    _positive(ui, "ui")
    instants = t0 + ui * np.array(CURSORS, dtype=float)
    if instants[0] < t[0] or instants[-1] > t[-1]:
        raise MeasurementError(f"cursor instants {instants[0]:.4g} to {instants[-1]:.4g} lie outside the record")
    return np.interp(instants, t, pulse)


def lock_instant(t, pulse, ui, points=256):
    """The instant t0 between the peak minus one UI and the peak where p(t0 + ui) = p(t0)."""
    t, pulse = _trace(t, pulse, "pulse")
    _positive(ui, "ui")
    top = int(np.argmax(pulse))
    if pulse[top] <= 0:
        raise MeasurementError("pulse has no positive peak, so its polarity is wrong or it is empty")
    peak = t[top]
    if peak - ui < t[0] or peak + ui > t[-1]:
        raise MeasurementError("the record does not cover one UI on each side of the pulse peak")

    def difference(start):
        return np.interp(start + ui, t, pulse) - np.interp(start, t, pulse)

    # downward crossings only, the nearest to mid-window if there are several
    grid = np.linspace(peak - ui, peak, points + 1)
    values = difference(grid)
    crossings = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    if crossings.size == 0:
        raise MeasurementError("no instant with h(1) = h(0) within one UI before the pulse peak")
    index = crossings[np.argmin(np.abs(grid[crossings] - (peak - ui / 2)))]

    early, late = grid[index], grid[index + 1]
    for _ in range(60):
        middle = (early + late) / 2
        if difference(middle) > 0:
            early = middle
        else:
            late = middle
    return (early + late) / 2


def code_figures(t, pulse, ui):
    """Cursors at the lock instant and the worst-case sub-eye opening they leave."""
    instant = lock_instant(t, pulse, ui)
    taps = cursors(t, pulse, ui, instant)
    main, post = taps[1], taps[2]
    residual = float(np.abs(taps[0]) + np.abs(taps[3]) + np.abs(taps[4]))
    opening = main + post - abs(main - post) - 2 * residual
    return CodeFigures(instant, taps, float(main + post), residual, float(opening))


def choose_ctle_code(responses, ui):
    """Pick the CTLE code with the widest worst-case sub-eye at its own lock instant.

    responses maps each code to its (t, pulse). The opening is h0 + h1 - |h0 - h1| minus twice
    the sum of |h-1|, |h2| and |h3|, which is the upper or lower sub-eye under peak distortion.
    Ties go to the lower code. Returns the code and the figures of every code.
    """
    if not responses:
        raise MeasurementError("no CTLE pulse responses")
    figures = {code: code_figures(t, pulse, ui) for code, (t, pulse) in responses.items()}
    best = min(figures, key=lambda code: (-figures[code].opening, code))
    return best, figures


def choose_pi_code(instants_ps, target_ps, period_ps=250.0, tie_ps=0.0):
    """The interpolator code whose sampling instant lies nearest the target around the period.

    Codes within tie_ps of the best count as equal, and the lowest of them is taken. Returns the
    code and its instant minus the target, wrapped, in ps.
    """
    instants = np.asarray(instants_ps, dtype=float)
    if instants.shape != (PI_CODES,):
        raise MeasurementError(f"expected {PI_CODES} instants, got shape {instants.shape}")
    if not (np.all(np.isfinite(instants)) and np.isfinite(target_ps)):
        raise MeasurementError("interpolator instants or target are not finite")
    _positive(period_ps, "period")
    if not tie_ps >= 0:
        raise MeasurementError(f"tie tolerance {tie_ps} ps must not be negative")
    error = wrapped(instants - target_ps, period_ps)
    code = int(np.flatnonzero(np.abs(error) <= np.abs(error).min() + tie_ps)[0])
    return code, float(error[code])


def sign_magnitude(value_mv, step_mv):
    """A threshold in mV as a DAC code: bit 7 set for negative, magnitude in bits 6 to 0."""
    _positive(step_mv, "DAC step")
    if not np.isfinite(value_mv):
        raise MeasurementError(f"threshold {value_mv} mV is not finite")
    magnitude = int(np.floor(abs(value_mv) / step_mv + 0.5))
    if magnitude > MAGNITUDE_MAX:
        reach = MAGNITUDE_MAX * step_mv
        raise MeasurementError(f"threshold {value_mv:.1f} mV is beyond the DAC range of +-{reach:.1f} mV")
    if magnitude == 0:
        return 0
    return (0x80 if value_mv < 0 else 0) | magnitude


def threshold_mv(code, step_mv):
    """The threshold in mV that a sign-magnitude DAC code sets."""
    if not 0 <= code <= 0xFF:
        raise MeasurementError(f"threshold code {code} is not an 8-bit value")
    return (-1 if code & 0x80 else 1) * (code & MAGNITUDE_MAX) * step_mv


def threshold_codes(d_mv, step_mv, offsets=None):
    """DAC codes for hi at +D/2, lo at -D/2 and err at 0, for each of the four phases.

    offsets maps hi, lo or err to the input (mV) at which that slicer toggles with code 0, one
    value for all phases or one per phase. The code is set to the target minus the offset.
    """
    _positive(d_mv, "outer level D")
    targets = {"hi": d_mv / 2, "lo": -d_mv / 2, "err": 0.0}
    offsets = dict(offsets or {})
    unknown = set(offsets) - set(targets)
    if unknown:
        raise MeasurementError(f"offsets for unknown slicers: {', '.join(sorted(unknown))}")

    codes = {}
    for kind, target in targets.items():
        try:
            shifts = np.broadcast_to(np.asarray(offsets.get(kind, 0.0), dtype=float), (PHASES,))
        except ValueError:
            raise MeasurementError(f"{kind} offsets must be one value or {PHASES}") from None
        try:
            codes[kind] = [sign_magnitude(target - shift, step_mv) for shift in shifts]
        except MeasurementError as error:
            raise MeasurementError(f"{kind} slicer: {error}") from None
    return codes


def decode(hi, lo):
    """x = hi XOR lo for each UI."""
    hi, lo = _bits(hi, "hi"), _bits(lo, "lo")
    if hi.shape != lo.shape:
        raise MeasurementError(f"hi has {hi.size} decisions and lo {lo.size}")

    # above +D/2 yet below -D/2 means swapped or broken slicers
    impossible = np.flatnonzero((hi == 1) & (lo == 0))
    if impossible.size:
        raise MeasurementError(f"{impossible.size} UIs have hi set and lo clear, the first at UI {impossible[0]}")
    return hi ^ lo


def align_and_count(sent_x, received_x, preamble, max_lag=96, min_bits=64, limit=0.25):
    """Errors and compared bits after the preamble, at the lag that best aligns the streams.

    received[n + lag] is compared with sent[n] for every n from the preamble on, over lags from
    -max_lag to max_lag. Ties go to more compared bits, then to the smaller lag.
    Returns (errors, compared, lag).
    """
    sent, received = _bits(sent_x, "sent"), _bits(received_x, "received")
    if preamble < 0:
        raise MeasurementError(f"preamble of {preamble} bits")

    best = None
    for lag in range(-max_lag, max_lag + 1):
        first = max(preamble, -lag)
        last = min(sent.size, received.size - lag)
        compared = last - first
        if compared < min_bits:
            continue
        errors = int(np.count_nonzero(sent[first:last] != received[first + lag:last + lag]))
        key = (errors / compared, -compared, abs(lag))
        if best is None or key < best[0]:
            best = (key, errors, compared, lag)

    if best is None:
        raise MeasurementError(f"no lag within +-{max_lag} leaves {min_bits} bits to compare after the preamble")
    (ratio, _, _), errors, compared, lag = best
    if ratio > limit:
        raise MeasurementError(f"best lag {lag} still has {errors} errors in {compared} bits, so nothing aligns")
    return errors, compared, lag


def rising_edges(t, v, vdd):
    """Times where v rises through vdd/2, each after a visit below 0.3 vdd."""
    t, v = _trace(t, v, "clock")
    middle, low = vdd / 2, LOW_FRACTION * vdd
    candidates = np.flatnonzero((v[:-1] < middle) & (v[1:] >= middle))

    # hysteresis keeps ringing near vdd/2 from counting twice
    edges = []
    since = 0
    for index in candidates:
        if v[since:index + 1].min() < low:
            fraction = (middle - v[index]) / (v[index + 1] - v[index])
            edges.append(t[index] + fraction * (t[index + 1] - t[index]))
            since = index + 1
    return np.array(edges)


def sample_words(t, waveforms, clk_t, clk_v, vdd, bits=16, t_from=None):
    """Words on CMOS outputs at each rising edge of the word clock.

    waveforms maps a name (hi, lo, err) to its bit waveforms, bit 0 first, on time base t.
    Returns each name's words as an integer array, oldest first.
    """
    _positive(vdd, "vdd")
    t = np.asarray(t, dtype=float)
    edges = rising_edges(clk_t, clk_v, vdd)
    if t_from is not None:
        edges = edges[edges >= t_from]
    if edges.size == 0:
        raise MeasurementError("the word clock has no rising edge in the window")
    if t.ndim != 1 or t.size < 2 or edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasurementError("clock edges fall outside the output record")
    if not waveforms:
        raise MeasurementError("no word outputs")

    weights = np.left_shift(np.int64(1), np.arange(bits, dtype=np.int64))
    words = {}
    for name, vectors in waveforms.items():
        if vectors is None or len(vectors) != bits:
            raise MeasurementError(f"{name}: expected {bits} bit waveforms")
        levels = np.empty((bits, edges.size))
        for bit, vector in enumerate(vectors):
            if vector is None:
                raise MeasurementError(f"{name}[{bit}]: missing waveform")
            levels[bit] = np.interp(edges, *_trace(t, vector, f"{name}[{bit}]"))

        unclear = (levels > LOW_FRACTION * vdd) & (levels < HIGH_FRACTION * vdd)
        if unclear.any():
            bit, edge = np.argwhere(unclear)[0]
            raise MeasurementError(f"{name}[{bit}] is {levels[bit, edge]:.3f} V at the edge at {edges[edge]:.4g} s")
        words[name] = ((levels >= HIGH_FRACTION * vdd) * weights[:, None]).sum(axis=0)
    return words


def words_to_stream(words, bits=16):
    """One decision per UI from consecutive words, bit 0 of the oldest word first."""
    words = np.asarray(words)
    if words.ndim != 1 or words.size == 0 or not np.issubdtype(words.dtype, np.integer):
        raise MeasurementError("words must be a non-empty sequence of integers")
    if words.min() < 0 or words.max() >= 1 << bits:
        raise MeasurementError(f"a word does not fit in {bits} bits")
    return ((words[:, None] >> np.arange(bits)) & 1).astype(np.int8).reshape(-1)


def subeye(t, v, symbols, ui, t_first, t_from=None, t_to=None, steps=64):
    """Height and width of the smaller sub-eye at the lock point, folded over every UI.

    v is the differential slicer input in mV. symbols is the precoded sequence w as +-1, and
    symbol n is sampled at t_first + n ui. The level of UI n follows from w[n] + w[n-1], so the
    first symbol only sets the level of the second. Heights are taken every 1/steps UI over one
    UI either side of the lock point, and the width is the span around it over which both
    sub-eyes stay open.
    """
    t, v = _trace(t, v, "slicer input")
    _positive(ui, "ui")
    w = np.asarray(symbols)
    if w.ndim != 1 or w.size < 3 or not np.all((w == 1) | (w == -1)):
        raise MeasurementError("symbols must be a sequence of +1 and -1, three or more")

    # uis whose two-UI span lies inside the window
    levels = w[1:] + w[:-1]
    centres = t_first + ui * np.arange(1, w.size)
    start = t[0] if t_from is None else max(t[0], t_from)
    stop = t[-1] if t_to is None else min(t[-1], t_to)
    used = (centres - ui >= start) & (centres + ui <= stop)
    levels, centres = levels[used], centres[used]

    offsets = np.linspace(-1.0, 1.0, 2 * steps + 1)
    samples = np.interp(centres[:, None] + offsets * ui, t, v)
    groups = {name: samples[levels == level] for name, level in (("top", 2), ("middle", 0), ("bottom", -2))}
    empty = [name for name, group in groups.items() if len(group) == 0]
    if empty:
        raise MeasurementError(f"no {' or '.join(empty)} level symbols in the window")

    upper = groups["top"].min(axis=0) - groups["middle"].max(axis=0)
    lower = groups["middle"].min(axis=0) - groups["bottom"].max(axis=0)
    smaller = np.minimum(upper, lower)
    centre = steps
    height = float(smaller[centre])

    width = 0.0
    if height > 0:
        edges = []
        for direction in (1, -1):
            index = centre
            while 0 <= index + direction <= 2 * steps and smaller[index + direction] > 0:
                index += direction
            if not 0 <= index + direction <= 2 * steps:
                raise MeasurementError("the sub-eye stays open a whole UI from the lock point, so the symbols are misaligned")
            outer = index + direction
            fraction = smaller[index] / (smaller[index] - smaller[outer])
            edges.append(offsets[index] + fraction * (offsets[outer] - offsets[index]))
        width = float(edges[0] - edges[1])
    return SubEye(height, width, float(upper[centre]), float(lower[centre]), float(centres[0]), int(centres.size))


def energy_pj_per_bit(t, i_supply, vdd, t_from, t_to, bit_rate=16e9):
    """Mean supply power over the window divided by the bit rate, in pJ/bit.

    i_supply is the current drawn from the supply, which is -i(vdd) in ngspice's sign.
    vdd is one voltage or a waveform on t.
    """
    t, current = _trace(t, i_supply, "supply current")
    _positive(bit_rate, "bit rate")
    try:
        supply = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    except ValueError:
        raise MeasurementError("vdd must be one value or a waveform on the current's time base") from None
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise MeasurementError(f"window {t_from:.4g} to {t_to:.4g} s is empty or outside the record")

    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    power = np.interp(times, t, current * supply)
    mean = np.trapezoid(power, times) / (t_to - t_from)
    if mean <= 0:
        raise MeasurementError(f"mean supply power is {mean:.4g} W, so the current sign is reversed")
    return float(mean / bit_rate * 1e12)


def code_for_threshold(table_mv, target_mv):
    """The sign-magnitude DAC code whose threshold lies nearest target_mv.

    table_mv maps signed codes (negative for the sign bit set) to measured input-referred
    thresholds in mV. Between measured codes the threshold is taken as linear in the code, which
    also carries the offset that the table shows at code 0.
    """
    if not table_mv or len(table_mv) < 2:
        raise MeasurementError("a threshold table needs two codes or more")
    codes = np.array(sorted(table_mv), dtype=float)
    values = np.array([table_mv[int(code)] for code in codes], dtype=float)
    if not (np.all(np.isfinite(values)) and np.isfinite(target_mv)):
        raise MeasurementError("threshold table or target is not finite")
    if np.any(codes < -MAGNITUDE_MAX) or np.any(codes > MAGNITUDE_MAX):
        raise MeasurementError("a table code lies outside the 7-bit magnitude")
    if np.any(np.diff(values) <= 0):
        raise MeasurementError("thresholds do not rise with the code, so the table can't be inverted")
    if not values[0] <= target_mv <= values[-1]:
        raise MeasurementError(f"threshold {target_mv:.1f} mV lies outside the measured {values[0]:.1f} to {values[-1]:.1f} mV")
    signed = int(np.round(np.interp(target_mv, values, codes)))
    return (0x80 | -signed) if signed < 0 else signed


def threshold_from_table(code, table_mv):
    """The threshold in mV that a sign-magnitude code sets, through the measured DAC table.

    Between measured codes, and beyond the outermost ones, the threshold is taken as linear in the
    code, as code_for_threshold takes it.
    """
    if not 0 <= int(code) <= 0xFF:
        raise MeasurementError(f"threshold code {code} is not an 8-bit value")
    signed = -(code & MAGNITUDE_MAX) if code & 0x80 else code & MAGNITUDE_MAX
    if not table_mv or len(table_mv) < 2:
        raise MeasurementError("a threshold table needs two codes or more")
    codes = np.array(sorted(table_mv), dtype=float)
    values = np.array([table_mv[int(c)] for c in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the threshold table is not finite")
    index = int(np.clip(np.searchsorted(codes, signed) - 1, 0, codes.size - 2))
    slope = (values[index + 1] - values[index]) / (codes[index + 1] - codes[index])
    return float(values[index] + (signed - codes[index]) * slope)
