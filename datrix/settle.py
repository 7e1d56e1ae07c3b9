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
