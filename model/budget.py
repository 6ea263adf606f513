"""Jitter and noise budget: Q-scale arithmetic, usable eye contour and sinusoidal jitter left over."""
import math

BER = 1e-12
NOISE_MV = 1.5
RJ_UI = 0.01
DAC_STEP_MV = 2.5
DITHER_UI = 0.0625
SPACING_UI = 0.03
PEAKING = 1.3


class BudgetError(ValueError):
    pass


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


def cosine_half_width(height_mv, width_ui, noise_mv=NOISE_MV, rj_ui=RJ_UI, dac_step_mv=DAC_STEP_MV, ber=BER):
    """Usable half-width in UI of a sub-eye whose opening is height cos(pi x / width) over |x| < width / 2."""
    if not (height_mv > 0 and 0 < width_ui <= 1):
        raise BudgetError(f"sub-eye of {height_mv} mV and {width_ui} UI is not open")

    def spare(x):
        opening = height_mv * math.cos(math.pi * x / width_ui)
        slope = height_mv * math.pi / width_ui * math.sin(math.pi * x / width_ui)
        return opening - required_margin_mv(slope, noise_mv, rj_ui, dac_step_mv, ber)

    if spare(0.0) <= 0:
        return 0.0
    low, high = 0.0, width_ui / 2
    for _ in range(100):
        middle = (low + high) / 2
        if spare(middle) > 0:
            low = middle
        else:
            high = middle
    return low


def sinusoidal_tolerance_uipp(half_width_ui, dither_ui=DITHER_UI, spacing_ui=SPACING_UI, peaking=PEAKING):
    """Peak-to-peak sinusoidal jitter that the usable half-width leaves after dither, spacing and peaking."""
    if half_width_ui < 0 or peaking <= 0:
        raise BudgetError("half-width must not be negative and peaking must be positive")
    return max(0.0, 2 * (half_width_ui - dither_ui - spacing_ui) / peaking)
