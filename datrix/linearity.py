import math

import numpy as np

from datrix import measure
from datrix.waveform import MeasurementError

# slopes of the fundamental and third-order products that make a two-tone
# point a valid point for the intercept
FUND_SLOPE = 1.0
IM3_SLOPE = 3.0
SLOPE_TOLERANCE = 0.1


def sweep(power_dbm, values, name):
    """A power sweep as two float arrays, checked for length, order and finite values."""
    power = np.asarray(power_dbm, dtype=float)
    values = np.asarray(values, dtype=float)
    if power.ndim != 1 or power.shape != values.shape:
        raise MeasurementError(f"{name}: power and values differ in shape")
    if len(power) < 2:
        raise MeasurementError(f"{name}: a sweep needs at least two points")
    if not (np.all(np.isfinite(power)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{name}: sweep holds a value that is not finite")
    if not np.all(np.diff(power) > 0):
        raise MeasurementError(f"{name}: input powers do not rise")
    return power, values


def p1db_dbm(power_dbm, gain_db, drop_db=1.0):
    """Input power where the gain first falls drop_db below its value at the lowest power."""
    power, gain = sweep(power_dbm, gain_db, "compression")
    if drop_db <= 0:
        raise MeasurementError(f"compression drop must be positive, got {drop_db:.6g} dB")
    target = gain[0] - drop_db
    below = np.nonzero(gain <= target)[0]
    if len(below) == 0:
        raise MeasurementError(
            f"gain falls by {gain[0] - gain.min():.3g} dB up to {power[-1]:g} dBm, "
            f"never by {drop_db:g} dB"
        )
    index = int(below[0])
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    return float(power[index - 1] + fraction * (power[index] - power[index - 1]))


def slope(power_dbm, level_dbm):
    """Least-squares slope of an output level against input power, in dB per dB."""
    power, level = sweep(power_dbm, level_dbm, "slope")
    return float(np.polyfit(power, level, 1)[0])


def intercept_dbm(input_dbm, fund_dbm, im3_dbm):
    """Input third-order intercept extrapolated from one two-tone point."""
    for name, value in (("input", input_dbm), ("fundamental", fund_dbm), ("im3", im3_dbm)):
        if not math.isfinite(value):
            raise MeasurementError(f"{name} level is not finite")
    if im3_dbm >= fund_dbm:
        raise MeasurementError(
            f"third-order product ({im3_dbm:.4g} dBm) is not below the fundamental "
            f"({fund_dbm:.4g} dBm)"
        )
    return input_dbm + (fund_dbm - im3_dbm) / 2


def check_slopes(fund_slope, im3_slope, tolerance=SLOPE_TOLERANCE):
    """Raise unless the fundamental rises at 1 dB/dB and the product at 3 dB/dB."""
    problems = []
    if abs(fund_slope - FUND_SLOPE) > tolerance * FUND_SLOPE:
        problems.append(f"fundamental slope {fund_slope:.3f}")
    if abs(im3_slope - IM3_SLOPE) > tolerance * IM3_SLOPE:
        problems.append(f"third-order slope {im3_slope:.3f}")
    if problems:
        raise MeasurementError(
            f"{' and '.join(problems)} outside {FUND_SLOPE:g} and {IM3_SLOPE:g} "
            f"within {100 * tolerance:g}%"
        )


def two_tone_frequencies(f_low, f_high):
    """The two fundamentals and the third-order products 2 f_low - f_high and 2 f_high - f_low."""
    if not 0 < f_low < f_high:
        raise MeasurementError(f"tones {f_low:.6g} and {f_high:.6g} Hz are not rising")
    if 2 * f_low - f_high <= 0:
        raise MeasurementError(
            f"tones {f_low:.6g} and {f_high:.6g} Hz put the lower product at or below zero"
        )
    return {
        "fund_low": f_low,
        "fund_high": f_high,
        "im3_low": 2 * f_low - f_high,
        "im3_high": 2 * f_high - f_low,
    }


def differential_power_dbm(amplitude, load):
    """Power in two equal loads to ground of a differential tone of peak amplitude across them."""
    half = abs(amplitude) / 2
    return measure.power_dbm(measure.tone_power([half, half], load))


def two_tone_levels(time, vif, f_low, f_high, t0, t1, load):
    """Output power in dBm of both fundamentals and both third-order products of a differential IF."""
    return {
        name: differential_power_dbm(measure.tone_amplitude(time, vif, freq, t0, t1), load)
        for name, freq in two_tone_frequencies(f_low, f_high).items()
    }


def two_tone_point(levels):
    """Fundamental as the power mean of both tones, and the larger of the two products."""
    try:
        fund = [levels["fund_low"], levels["fund_high"]]
        im3 = [levels["im3_low"], levels["im3_high"]]
    except KeyError as exc:
        raise MeasurementError(f"two-tone levels lack {exc}") from None
    if not all(math.isfinite(value) for value in fund + im3):
        raise MeasurementError("two-tone level is not finite")
    mean = 10 * math.log10(sum(10 ** (value / 10) for value in fund) / 2)
    return mean, max(im3)
