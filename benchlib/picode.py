"""Phase code to interpolator control lines."""

CODES = 64
STEPS = 16
LINES = 16
GRAY = (0b00, 0b01, 0b11, 0b10)


def code_to_controls(code):
    """(quad1, quad0, therm) for a 6-bit code, with therm[k] at list index k."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"interpolator code must be an integer 0 to {CODES - 1}, got {code!r}")
    quadrant, step = divmod(code, STEPS)
    gray = GRAY[quadrant]
    on_q = step if quadrant % 2 == 0 else STEPS - step
    therm = [1 if line < on_q else 0 for line in range(LINES)]
    return gray >> 1, gray & 1, therm
