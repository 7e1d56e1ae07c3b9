import numpy as np

from datrix import measure
from datrix.waveform import MeasurementError


def settle_time(time, values, final, band):
    """Time from which values stay within band of final to the end of the data.

    The edge of the band is interpolated between the last sample outside it
    and the next one.
    """
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(values, dtype=float) - final)
    if band <= 0:
        raise MeasurementError(f"settling band must be positive, got {band:.6g}")
    if len(time) < 2 or len(error) != len(time):
        raise MeasurementError("settling needs at least two samples")
    outside = np.flatnonzero(error > band)
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasurementError(
            f"still {error[-1] * 1e3:.3g} mV from the final value at the last sample"
        )
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]))


def window_drift(time, values, t0, t1, period):
    """Mean over the last period of [t0, t1] less the mean over its first period."""
    if not (0 < period <= t1 - t0):
        raise MeasurementError(
            f"period {period:.6g} s does not fit in the window [{t0:.6g}, {t1:.6g}] s"
        )
    first = measure.time_average(time, values, t0, t0 + period)
    last = measure.time_average(time, values, t1 - period, t1)
    return last - first


def centred_average(time, values, span):
    """Mean of values over span centred on each sample at least span/2 from both ends, as (time, mean)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if span <= 0:
        raise MeasurementError(f"averaging span must be positive, got {span:.6g}")
    if len(time) < 2 or len(values) != len(time) or time[-1] - time[0] <= span:
        raise MeasurementError(
            f"averaging over {span:.6g} s needs a longer run than {time[-1] - time[0]:.6g} s"
        )
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    inside = (time >= time[0] + span / 2) & (time <= time[-1] - span / 2)
    centre = time[inside]
    upper = np.interp(centre + span / 2, time, area)
    lower = np.interp(centre - span / 2, time, area)
    return centre, (upper - lower) / span
