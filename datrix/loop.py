import math

import numpy as np

from datrix.waveform import MeasurementError, Table, read_columns


def read_sweep(path, names):
    """AC table from wrdata with a frequency column and the named real columns."""
    header, data, _ = read_columns(path, "frequency", least_rows=2)
    if (data[:, 0] <= 0).any() or (np.diff(data[:, 0]) <= 0).any():
        raise MeasurementError(f"{path.name}: frequency is not positive and rising")

    table = Table(path, header, data)
    for name in names:
        table.column(name)
    return table


def complex_column(table, name):
    return table.column(f"{name}_re") + 1j * table.column(f"{name}_im")


def double_injection(tv, ti):
    """Loop gain from the voltage and current injection ratios at one cut.

    tv is -vx/vy with a series source between the return side x and the
    forward side y; ti is ix/iy with a current into the cut, ix flowing into
    the return side and iy into the forward side. Negative feedback gives a
    positive loop gain at low frequency.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    denominator = tv + ti + 2.0
    if (np.abs(denominator) == 0).any():
        raise MeasurementError("voltage and current ratios give no loop gain (tv + ti = -2)")
    return (tv * ti - 1.0) / denominator


def injection_ratios(voltage, current):
    """tv and ti from the two AC runs, on one frequency grid."""
    if len(voltage.time) != len(current.time) or not np.allclose(
        voltage.time, current.time, rtol=1e-9
    ):
        raise MeasurementError("voltage and current runs have different frequency grids")
    vx = complex_column(voltage, "vx")
    vy = complex_column(voltage, "vy")
    ix = complex_column(current, "ix")
    iy = complex_column(current, "iy")
    if (np.abs(vy) == 0).any() or (np.abs(iy) == 0).any():
        raise MeasurementError("no signal reaches the forward side of the cut")
    return -vx / vy, ix / iy


def feedback_sign(gain):
    """+1 for negative feedback (positive loop gain at the lowest frequency), -1 for positive."""
    first = complex(gain[0])
    if first.real == 0 or abs(first.imag) > abs(first.real):
        raise MeasurementError(
            f"loop gain at the lowest frequency is not real ({first:.4g}), the sign is undecided"
        )
    return 1 if first.real > 0 else -1


def loop_phase_deg(gain):
    """Unwrapped phase, shifted so that the lowest frequency lies in [-270, 90).

    A positive-feedback loop so starts at -180 degrees, and its margin reads
    near zero or below rather than near 360.
    """
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return phase - 360.0 * math.floor((phase[0] + 270.0) / 360.0)


def unity_crossings(frequency, gain):
    """Frequencies where |gain| passes 1, interpolated in log frequency and dB, with their phase."""
    magnitude_db = 20.0 * np.log10(np.abs(gain))
    phase = loop_phase_deg(gain)
    log_f = np.log10(frequency)
    crossings = []
    for k in range(len(frequency) - 1):
        a, b = magnitude_db[k], magnitude_db[k + 1]
        if (a > 0) == (b > 0) or a == b:
            continue
        share = a / (a - b)
        crossings.append(
            (
                10.0 ** (log_f[k] + share * (log_f[k + 1] - log_f[k])),
                phase[k] + share * (phase[k + 1] - phase[k]),
            )
        )
    return crossings


def loop_figures(frequency, gain):
    """Low-frequency gain, sign, and the least phase margin over every unity crossing.

    The margin and its crossing are None when the gain never crosses unity
    inside the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or len(gain) != len(frequency):
        raise MeasurementError("loop gain needs at least two frequencies")
    if (np.abs(gain) == 0).any() or not np.isfinite(gain).all():
        raise MeasurementError("loop gain is zero or not finite")

    figures = {
        "gain_db": 20.0 * math.log10(abs(gain[0])),
        "sign": feedback_sign(gain),
        "margin_deg": None,
        "unity_hz": None,
    }
    crossings = unity_crossings(frequency, gain)
    if crossings:
        unity, phase = min(crossings, key=lambda crossing: 180.0 + crossing[1])
        figures["margin_deg"] = 180.0 + phase
        figures["unity_hz"] = unity
    return figures
