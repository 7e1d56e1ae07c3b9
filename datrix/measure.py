import math

import numpy as np

from datrix.waveform import MeasurementError

# Times in tones.txt and in the tables are printed with different digit
# counts, so a window edge may miss the first or last sample by a rounding.
EDGE_SLACK = 1e-9

PERIOD_TOLERANCE = 1e-6

# A quintic through six samples loses under 0.005 dB of tone amplitude at
# eight samples per period; coarser data is refused rather than measured.
STEPS_PER_PERIOD = 8
STENCIL = 6


def check_window(time, t0, t1):
    if not (math.isfinite(t0) and math.isfinite(t1)) or t1 <= t0:
        raise MeasurementError(f"window [{t0:.6g}, {t1:.6g}] s is empty or reversed")
    slack = EDGE_SLACK * (t1 - t0)
    if t0 < time[0] - slack or t1 > time[-1] + slack:
        raise MeasurementError(
            f"window [{t0:.6g}, {t1:.6g}] s lies outside the data "
            f"[{time[0]:.6g}, {time[-1]:.6g}] s"
        )


def window_samples(time, values, t0, t1):
    """Samples inside [t0, t1] with both edges added by linear interpolation."""
    check_window(time, t0, t1)
    inside = (time > t0) & (time < t1)
    edges = np.interp([t0, t1], time, values)
    window_time = np.concatenate(([t0], time[inside], [t1]))
    window_values = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return window_time, window_values


def time_average(time, values, t0, t1):
    window_time, window_values = window_samples(time, values, t0, t1)
    area = np.sum(0.5 * (window_values[1:] + window_values[:-1]) * np.diff(window_time))
    return float(area / (t1 - t0))


def window_min(time, values, t0, t1):
    return float(np.min(window_samples(time, values, t0, t1)[1]))


def window_max(time, values, t0, t1):
    return float(np.max(window_samples(time, values, t0, t1)[1]))


def conducting_min(time, vds, gate, other_gate, t0, t1):
    """Least vds over [t0, t1] at the samples where gate stands above other_gate."""
    _, window_vds = window_samples(time, vds, t0, t1)
    _, window_drive = window_samples(time, gate - other_gate, t0, t1)
    conducting = window_drive > 0
    if not np.any(conducting):
        raise MeasurementError("the device never conducts inside the window")
    return float(np.min(window_vds[conducting]))


def whole_periods(freq, t0, t1):
    periods = abs(freq) * (t1 - t0)
    count = round(periods)
    if count < 1 or abs(periods - count) > PERIOD_TOLERANCE * periods:
        raise MeasurementError(
            f"window [{t0:.6g}, {t1:.6g}] s holds {periods:.9g} periods of "
            f"{freq:.6g} Hz, not a whole number"
        )
    return count


def lagrange_resample(time, values, grid, points=STENCIL):
    """Lagrange polynomial through the samples around each grid point."""
    start = np.searchsorted(time, grid, side="right") - points // 2
    start = np.clip(start, 0, len(time) - points)
    stencil = start[:, None] + np.arange(points)
    nodes = time[stencil]
    samples = values[stencil]

    result = np.zeros(len(grid))
    for k in range(points):
        weight = np.ones(len(grid))
        for m in range(points):
            if m != k:
                weight *= (grid - nodes[:, m]) / (nodes[:, k] - nodes[:, m])
        result += weight * samples[:, k]
    return result


def tone_amplitude(time, values, freq, t0, t1):
    """Complex peak amplitude A e^{j phi} of A cos(2 pi freq t + phi) over [t0, t1]."""
    check_window(time, t0, t1)
    periods = whole_periods(freq, t0, t1)
    if len(time) < STENCIL:
        raise MeasurementError(f"{len(time)} samples are too few for a tone amplitude")

    # step check
    first = max(np.searchsorted(time, t0, side="right") - 1, 0)
    last = min(np.searchsorted(time, t1, side="left"), len(time) - 1)
    largest_step = float(np.max(np.diff(time[first:last + 1])))
    period = 1.0 / abs(freq)
    if largest_step > period / STEPS_PER_PERIOD:
        raise MeasurementError(
            f"time step {largest_step:.3g} s is too coarse for {freq:.6g} Hz "
            f"(at most {period / STEPS_PER_PERIOD:.3g} s)"
        )

    # uniform resampling
    count = max(2 * (last - first), 64 * periods)
    offsets = (t1 - t0) * np.arange(count) / count
    resampled = lagrange_resample(time - t0, values, offsets)

    # single-bin transform
    phase = 2.0 * np.pi * freq * t0
    rotation = np.exp(-1j * (2.0 * np.pi * freq * offsets + phase))
    return complex(2.0 * np.mean(resampled * rotation))


def gain_db(out_amplitude, in_amplitude):
    if in_amplitude <= 0 or out_amplitude <= 0:
        raise MeasurementError(
            f"gain needs positive amplitudes, got {out_amplitude:.6g} "
            f"over {in_amplitude:.6g}"
        )
    return 20.0 * math.log10(out_amplitude / in_amplitude)


def compression_db(gain_small, gain_large):
    return gain_small - gain_large


def tone_power(amplitudes, resistance):
    """Power of one tone in resistors of equal value, from complex peak volts."""
    if resistance <= 0:
        raise MeasurementError(f"resistance must be positive, got {resistance:.6g}")
    return sum(abs(amplitude) ** 2 for amplitude in amplitudes) / (2.0 * resistance)


def available_power(source_peak, resistance, sides=2):
    """Available power of sources of peak volts behind matched resistances."""
    if resistance <= 0:
        raise MeasurementError(f"resistance must be positive, got {resistance:.6g}")
    return sides * source_peak**2 / (8.0 * resistance)


def power_dbm(watts):
    if watts <= 0:
        raise MeasurementError(f"power must be positive for dBm, got {watts:.6g} W")
    return 10.0 * math.log10(watts / 1e-3)


def isolation_db(available, delivered):
    if available <= 0 or delivered <= 0:
        raise MeasurementError(
            f"isolation needs positive powers, got {available:.6g} W "
            f"and {delivered:.6g} W"
        )
    return 10.0 * math.log10(available / delivered)
