"""PRBS7 and PRBS9 data, the duobinary precoder and the PWL sources of the bench transmitter."""
from pathlib import Path

UI = 62.5e-12
EDGE = 15e-12
SWING = 1.6
COMMON = 0.4
SEED = 0x7F
SEED9 = 0x1FF


def fibonacci(count, seed, order, tap):
    """count bits of x^order + x^tap + 1 from a Fibonacci register of order bits loaded with seed."""
    top = (1 << order) - 1
    if not isinstance(seed, int) or not 0 < seed <= top:
        raise ValueError(f"PRBS{order} seed must be 1 to {top}, got {seed!r}")
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & top
        bits.append(bit)
    return bits


def prbs7(count, seed=SEED):
    """count bits of x^7 + x^6 + 1."""
    return fibonacci(count, seed, 7, 6)


def prbs9(count, seed=SEED9):
    """count bits of x^9 + x^5 + 1."""
    return fibonacci(count, seed, 9, 5)


def _checked(bits):
    bits = list(bits)
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    return bits


def precode(bits, w0=0):
    """w[n] = w[n-1] XOR x[n], with w[-1] = w0."""
    last = _checked([w0])[0]
    words = []
    for bit in _checked(bits):
        last ^= bit
        words.append(last)
    return words


def decode(words, w0=0):
    """x[n] = w[n] XOR w[n-1], the receiver's view of the precoder."""
    words = _checked(words)
    return [bit ^ last for bit, last in zip(words, _checked([w0]) + words[:-1])]


def pwl_points(bits, ui=UI, edge=EDGE, high=1.0, low=0.0, t0=None, start=None):
    """Corner points of an NRZ waveform whose 50 % crossings sit on t0 + n ui.

    The level before the first bit is start, by default midway between high and low.
    """
    bits = _checked(bits)
    if not bits:
        raise ValueError("no bits to send")
    if not 0 < edge <= ui:
        raise ValueError(f"edge {edge} must be positive and no longer than the UI {ui}")
    t0 = edge if t0 is None else t0
    if t0 < edge / 2:
        raise ValueError(f"t0 {t0} leaves no room for the first half edge")
    level = (high + low) / 2 if start is None else start
    points = [(0.0, level)]
    for n, bit in enumerate(bits):
        new = high if bit else low
        if new != level:
            boundary = t0 + n * ui
            if boundary - edge / 2 > points[-1][0]:
                points.append((boundary - edge / 2, level))
            points.append((boundary + edge / 2, new))
            level = new
    end = t0 + len(bits) * ui
    if end > points[-1][0]:
        points.append((end, level))
    return points


def pulse_points(ui=UI, edge=EDGE, high=1.0, low=0.0, t0=None):
    """One isolated bit from a settled low level, for pulse responses."""
    return pwl_points([1, 0], ui, edge, high, low, t0, start=low)


def side_levels(swing=SWING, common=COMMON):
    """(high, low) of one side for an open-circuit differential swing peak to peak."""
    if swing <= 0:
        raise ValueError(f"swing must be positive, got {swing}")
    return common + swing / 4, common - swing / 4


def _sources(make, names, nodes, swing, common):
    high, low = side_levels(swing, common)
    lines = []
    for name, node, (up, down) in zip(names, nodes, ((high, low), (low, high))):
        points = make(up, down)
        lines.append(f"{name} {node} 0 pwl(")
        for k in range(0, len(points), 4):
            lines.append("+ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in points[k:k + 4]))
        lines.append("+ )")
    return "\n".join(lines) + "\n"


def source_text(bits, names=("vtxp", "vtxn"), nodes=("txp_src", "txn_src"), swing=SWING, common=COMMON,
                ui=UI, edge=EDGE, t0=None):
    """Two PWL voltage sources, one a side, that send bits as v(p) - v(n) = +-swing / 2.

    A one drives the p side high. The sources start from the midpoint, so the operating
    point charges the board's coupling capacitors to the mean level and the eye starts centred.
    """
    return _sources(lambda up, down: pwl_points(bits, ui, edge, up, down, t0), names, nodes, swing, common)


def pulse_text(names=("vtxp", "vtxn"), nodes=("txp_src", "txn_src"), swing=SWING, common=COMMON,
               ui=UI, edge=EDGE, t0=None):
    """The same two sources sending one isolated bit from a settled zero."""
    return _sources(lambda up, down: pulse_points(ui, edge, up, down, t0), names, nodes, swing, common)


def pulse_burst_text(symbols, burst_at, names=("vtxp", "vtxn"), nodes=("txp_src", "txn_src"), swing=SWING,
                     common=COMMON, ui=UI, edge=EDGE, t0=None):
    """The pulse sources, then symbols from burst_at on at the same swing, centred on the pulse's low level.

    The board's coupling capacitors hold the pulse's settled low level, so the burst swings a
    quarter of the swing either side of it on each side and reaches the receiver centred, as the
    lane's data does. After the last symbol the sources hold its level.
    """
    bits = _checked(symbols)
    if not bits:
        raise ValueError("no burst symbols")

    def make(up, down):
        points = pulse_points(ui, edge, up, down, t0)
        middle = down
        shift = middle - (up + down) / 2
        burst = pwl_points(bits, ui, edge, up + shift, down + shift, burst_at, start=middle)
        if burst_at - edge / 2 <= points[-1][0]:
            raise ValueError(f"the burst at {burst_at} s starts before the pulse ends")
        return points + burst[1:]
    return _sources(make, names, nodes, swing, common)


def write_sources(path, text):
    """Write source or pulse text to an include file and return its path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
