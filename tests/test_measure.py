import math

import numpy as np
import pytest

from datrix import measure
from datrix.waveform import MeasurementError
from tests.signals import FIF, FLO, FRF, TSTART, TSTOP, cosine, sample_times, startup


def db_error(measured, expected):
    return abs(20 * math.log10(abs(measured) / expected))


def mixer_node(time):
    """Large DC, a small RF and IF tone, and strong LO products."""
    return (
        1.5
        + cosine(time, FRF, 0.010, 0.3)
        + cosine(time, FIF, 0.020, -1.0)
        + cosine(time, FLO, 0.5, 1.0)
        + cosine(time, 2 * FLO, 0.3, -2.5)
        + cosine(time, FRF + FLO, 0.2, 2.0)
        + 0.4 * startup(time) * np.cos(2 * np.pi * 0.7e9 * time)
    )


# tone amplitude


@pytest.mark.parametrize("seed", range(4))
@pytest.mark.parametrize(
    "freq, amplitude, phase",
    [(FRF, 0.010, 0.3), (FIF, 0.020, -1.0), (FLO, 0.5, 1.0), (2 * FLO, 0.3, -2.5)],
)
def test_tone_amplitude_accuracy(seed, freq, amplitude, phase):
    time = sample_times(seed)
    result = measure.tone_amplitude(time, mixer_node(time), freq, TSTART, TSTOP)

    assert db_error(result, amplitude) < 0.01
    assert abs(np.angle(result * np.exp(-1j * phase))) < 1e-3


def test_tone_amplitude_smooth_steps():
    # slowly sweeping steps
    count = np.arange(20000)
    steps = 3e-12 + 2e-12 * np.sin(2 * np.pi * count / 700)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= 31e-9]

    result = measure.tone_amplitude(time, mixer_node(time), FRF, TSTART, TSTOP)

    assert db_error(result, 0.010) < 0.01


def test_tone_amplitude_window_only():
    time = sample_times(1)
    values = cosine(time, FIF, 0.020) * (1 + startup(time))

    result = measure.tone_amplitude(time, values, FIF, TSTART, TSTOP)

    assert abs(result) == pytest.approx(0.020, rel=1e-4)


def test_tone_amplitude_sine_phase():
    time = sample_times(2)
    values = 0.05 * np.sin(2 * np.pi * FLO * time)

    result = measure.tone_amplitude(time, values, FLO, TSTART, TSTOP)

    assert result == pytest.approx(-0.05j, abs=1e-6)


@pytest.mark.parametrize(
    "freq, t0, t1, message",
    [
        (FIF * 1.25, TSTART, TSTOP, "not a whole number"),
        (FRF, TSTART, TSTOP - 0.1e-9, "not a whole number"),
        (FRF, TSTOP, TSTART, "empty or reversed"),
        (FRF, TSTART, TSTOP + 0.2e-9, "outside the data"),
        (FRF, -0.2e-9, 19.8e-9, "outside the data"),
        (1e6, TSTART, TSTOP, "not a whole number"),
    ],
)
def test_tone_amplitude_bad_window(freq, t0, t1, message):
    time = sample_times(0)

    with pytest.raises(MeasurementError, match=message):
        measure.tone_amplitude(time, mixer_node(time), freq, t0, t1)


def test_tone_amplitude_coarse_steps():
    time = np.arange(0.0, 30.001e-9, 30e-12)

    with pytest.raises(MeasurementError, match="too coarse"):
        measure.tone_amplitude(time, cosine(time, FRF, 1.0), FRF, TSTART, TSTOP)


# the limits of the tone measurement, on both sides


@pytest.mark.parametrize("share, fails", [(0.5, False), (-0.5, False), (2.0, True), (-2.0, True)])
def test_whole_periods_on_both_sides_of_the_tolerance(share, fails):
    # three periods, off by a share of the tolerance
    periods = 3 * (1 + share * measure.PERIOD_TOLERANCE)
    if fails:
        with pytest.raises(MeasurementError, match="not a whole number"):
            measure.whole_periods(periods, 0.0, 1.0)
    else:
        assert measure.whole_periods(periods, 0.0, 1.0) == 3


@pytest.mark.parametrize("share, fails", [(1e-5, True), (-1e-5, True), (5e-7, False)])
def test_a_window_off_whole_periods_leaks_the_dc(share, fails):
    # A window 1e-5 longer or shorter than two IF periods leaks 1.5 V of DC
    # into a 20 mV IF tone by 0.013 dB, over the 0.005 dB that the tone
    # measurement keeps to, so it must be refused; 5e-7 leaks 0.0007 dB.
    time = sample_times(0, stop=TSTOP + 1e-9)
    values = 1.5 + cosine(time, FIF, 0.020)
    t1 = TSTART + (TSTOP - TSTART) * (1 + share)
    if fails:
        with pytest.raises(MeasurementError, match="not a whole number"):
            measure.tone_amplitude(time, values, FIF, TSTART, t1)
    else:
        assert db_error(measure.tone_amplitude(time, values, FIF, TSTART, t1), 0.020) < 0.005


@pytest.mark.parametrize("edge", ["start", "stop"])
def test_a_coarse_step_across_a_window_edge_is_refused(edge):
    # 2 ps steps but one of 40 ps across the edge, over the 24.5 ps that an RF tone allows
    time = sample_times(0, stop=TSTOP + 1e-9, step_min=2e-12, step_max=2e-12)
    at = TSTART if edge == "start" else TSTOP
    time = np.union1d(time[np.abs(time - at) > 20e-12], [at - 20e-12, at + 20e-12])
    assert np.max(np.diff(time[(time > TSTART + 25e-12) & (time < TSTOP - 25e-12)])) < 3e-12
    with pytest.raises(MeasurementError, match="too coarse"):
        measure.tone_amplitude(time, cosine(time, FRF, 0.01), FRF, TSTART, TSTOP)


@pytest.mark.parametrize("extra, fails", [(0, False), (-1, True)])
def test_tone_amplitude_on_both_sides_of_the_least_sampling(extra, fails):
    # four periods of 1 Hz in steps of exactly 1/STEPS_PER_PERIOD of a period, or one step fewer
    periods = 4
    steps = periods * measure.STEPS_PER_PERIOD + extra
    time = np.linspace(0.0, float(periods), steps + 1)
    values = 0.3 * np.cos(2 * np.pi * time + 0.2)
    if fails:
        with pytest.raises(MeasurementError, match="too coarse"):
            measure.tone_amplitude(time, values, 1.0, 0.0, float(periods))
    else:
        result = measure.tone_amplitude(time, values, 1.0, 0.0, float(periods))
        assert db_error(result, 0.3) < 0.005


@pytest.mark.parametrize("share, fails", [(0.5, False), (2.0, True)])
def test_window_edge_slack_on_both_sides(share, fails):
    time = np.linspace(0.0, 1.0, 11)
    beyond = share * measure.EDGE_SLACK
    for t0, t1 in ((0.0, 1.0 + beyond), (-beyond, 1.0)):
        if fails:
            with pytest.raises(MeasurementError, match="outside the data"):
                measure.check_window(time, t0, t1)
        else:
            measure.check_window(time, t0, t1)


# time average


@pytest.mark.parametrize("offset", [3.5e-3, -3.5e-3])
def test_time_average_offset(offset):
    time = sample_times(3)
    ripple = cosine(time, FIF, 0.020) + cosine(time, 2 * FLO, 0.005)
    values = offset + ripple + 0.05 * startup(time)

    assert measure.time_average(time, values, TSTART, TSTOP) == pytest.approx(offset, abs=1e-6)


def test_time_average_edges_between_samples():
    time = np.array([0.0, 1.0, 2.5, 3.0, 4.5, 6.0])

    assert measure.time_average(time, 2.0 * time, 0.7, 5.2) == pytest.approx(5.9)
    assert measure.time_average(time, 2.0 * time, 1.0, 2.5) == pytest.approx(3.5)


def test_time_average_window_outside():
    time = np.linspace(0.0, 1.0, 11)

    with pytest.raises(MeasurementError, match="outside the data"):
        measure.time_average(time, time, 0.5, 1.5)
    with pytest.raises(MeasurementError, match="empty or reversed"):
        measure.time_average(time, time, 0.8, 0.2)


# window extremes


def test_window_extremes_skip_outside():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([-9.0, 1.0, -2.0, 4.0, 0.5, 9.0])

    assert measure.window_min(time, values, 1.0, 4.0) == -2.0
    assert measure.window_max(time, values, 1.0, 4.0) == 4.0


def test_window_extremes_interpolate_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([-4.0, 0.0, 1.0, 5.0])

    assert measure.window_min(time, values, 0.5, 2.0) == -2.0
    assert measure.window_max(time, values, 1.0, 2.5) == 3.0


# figure arithmetic


def test_gain_db():
    assert measure.gain_db(25e-3, 10e-3) == pytest.approx(7.9588, abs=1e-4)
    assert measure.gain_db(10e-3, 25e-3) == pytest.approx(-7.9588, abs=1e-4)
    with pytest.raises(MeasurementError):
        measure.gain_db(25e-3, 0.0)
    with pytest.raises(MeasurementError):
        measure.gain_db(0.0, 10e-3)


def test_compression_db():
    assert measure.compression_db(8.0, 7.0) == 1.0
    assert measure.compression_db(7.0, 8.5) == -1.5


def test_power_arithmetic():
    assert measure.tone_power([2e-3, 1e-3j], 50.0) == pytest.approx(5e-8)
    assert measure.tone_power([1e-3 + 1e-3j], 25.0) == pytest.approx(4e-8)
    assert measure.available_power(0.632, 50.0) == pytest.approx(0.632**2 / 200)
    assert measure.power_dbm(1e-3) == pytest.approx(0.0)
    assert measure.power_dbm(2e-6) == pytest.approx(-26.9897, abs=1e-4)
    with pytest.raises(MeasurementError):
        measure.power_dbm(0.0)


def test_isolation_db():
    assert measure.isolation_db(2e-3, 2e-8) == pytest.approx(50.0)
    assert measure.isolation_db(2e-8, 2e-3) == pytest.approx(-50.0)
    with pytest.raises(MeasurementError):
        measure.isolation_db(2e-3, 0.0)
