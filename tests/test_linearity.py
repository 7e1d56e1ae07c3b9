import math

import numpy as np
import pytest

from datrix import linearity, measure
from datrix.waveform import MeasurementError
from tests.signals import TSTART, TSTOP, cosine, sample_times

# two tones 50 MHz apart, so every product has whole periods in the 20 ns window
F_LOW = 100e6
F_HIGH = 150e6
LOAD = 1e3


def cubic_gain_db(power_dbm, a1, a3, resistance=50.0):
    """Describing-function gain of a1 x - a3 x^3 for a tone of the given power in resistance."""
    amplitude = np.sqrt(2 * resistance * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))
    return 20 * np.log10(a1 - 0.75 * a3 * amplitude**2)


def cubic_p1db_dbm(a1, a3, resistance=50.0):
    squared = (1 - 10 ** (-1 / 20)) * 4 * a1 / (3 * a3)
    return measure.power_dbm(squared / (2 * resistance))


# compression point


def test_p1db_of_a_cubic():
    power = np.arange(-30.0, -4.0, 1.0)
    gain = cubic_gain_db(power, 3.0, 40.0)
    expected = cubic_p1db_dbm(3.0, 40.0)
    assert -20 < expected < -5
    assert linearity.p1db_dbm(power, gain) == pytest.approx(expected, abs=0.05)


def test_p1db_interpolates_between_points():
    power = np.arange(-30.0, 1.0, 1.0)
    gain = np.where(power < -10, 10.0, 10.0 - 0.25 * (power + 10))
    assert linearity.p1db_dbm(power, gain) == pytest.approx(-6.0, abs=1e-9)
    assert linearity.p1db_dbm(power, gain, drop_db=0.5) == pytest.approx(-8.0, abs=1e-9)


def test_p1db_takes_the_first_crossing():
    power = np.arange(-10.0, 1.0, 1.0)
    gain = np.array([10, 10, 9.5, 8.8, 8.0, 8.5, 9.5, 9.0, 8.0, 7.0, 6.0])
    assert linearity.p1db_dbm(power, gain) == pytest.approx(-8.0 + 0.5 / 0.7, abs=1e-9)


def test_p1db_refers_to_the_lowest_power():
    power = np.arange(-30.0, 1.0, 1.0)
    gain = 10.0 + 0.02 * (power + 30)
    with pytest.raises(MeasurementError, match="never by 1 dB"):
        linearity.p1db_dbm(power, gain)


@pytest.mark.parametrize(
    "power, gain, message",
    [
        ([-30.0, -20.0, -25.0], [10.0, 9.5, 8.0], "do not rise"),
        ([-30.0, -20.0], [10.0, math.nan], "not finite"),
        ([-30.0], [10.0], "two points"),
        ([-30.0, -20.0, -10.0], [10.0, 9.5], "shape"),
    ],
)
def test_p1db_rejects_a_garbled_sweep(power, gain, message):
    with pytest.raises(MeasurementError, match=message):
        linearity.p1db_dbm(power, gain)


# slopes and intercept


def test_slope_of_known_lines():
    power = np.arange(-30.0, -19.0, 2.0)
    assert linearity.slope(power, 3 * power - 7) == pytest.approx(3.0, rel=1e-9)
    assert linearity.slope(power, -power) == pytest.approx(-1.0, rel=1e-9)
    assert linearity.slope(power, 1.001 * power) == pytest.approx(1.001, rel=1e-9)


def test_check_slopes():
    linearity.check_slopes(1.02, 2.95)
    with pytest.raises(MeasurementError, match="third-order slope 2.000"):
        linearity.check_slopes(1.0, 2.0)
    with pytest.raises(MeasurementError, match="fundamental slope 0.500"):
        linearity.check_slopes(0.5, 3.0)


@pytest.mark.parametrize("sign", [-1, 1])
def test_check_slopes_on_both_sides_of_the_tolerance(sign):
    tolerance = linearity.SLOPE_TOLERANCE
    fund, im3 = linearity.FUND_SLOPE, linearity.IM3_SLOPE
    linearity.check_slopes(fund * (1 + sign * 0.98 * tolerance), im3 * (1 + sign * 0.98 * tolerance))
    with pytest.raises(MeasurementError, match="fundamental slope"):
        linearity.check_slopes(fund * (1 + sign * 1.02 * tolerance), im3)
    with pytest.raises(MeasurementError, match="third-order slope"):
        linearity.check_slopes(fund, im3 * (1 + sign * 1.02 * tolerance))


@pytest.mark.parametrize(
    "fund_slope, im3_slope, which",
    [(0.85, 3.0, "fundamental"), (1.0, 2.55, "third-order")],
    ids=["compressing_fundamental", "product_not_third_order"],
)
def test_a_point_past_the_onset_of_compression_is_not_valid(fund_slope, im3_slope, which):
    # 15% off its slope, a fundamental compresses and a product is no longer third-order
    with pytest.raises(MeasurementError, match=f"{which} slope"):
        linearity.check_slopes(fund_slope, im3_slope)


def test_slopes_are_one_and_three():
    # a cubic's fundamental rises at 1 dB/dB and its third-order product at 3
    assert (linearity.FUND_SLOPE, linearity.IM3_SLOPE) == (1.0, 3.0)


def test_intercept_arithmetic():
    assert linearity.intercept_dbm(-20.0, -14.0, -55.0) == pytest.approx(0.5, rel=1e-9)
    assert linearity.intercept_dbm(-30.0, -20.0, -70.0) == pytest.approx(-5.0, rel=1e-9)


def test_intercept_refuses_a_product_above_its_fundamental():
    with pytest.raises(MeasurementError, match="not below"):
        linearity.intercept_dbm(-20.0, -55.0, -15.0)


def two_tone_wave(time, input_dbm, a1, a3, resistance=50.0):
    amplitude = math.sqrt(2 * resistance * 1e-3 * 10 ** (input_dbm / 10))
    x = cosine(time, F_LOW, amplitude, 0.4) + cosine(time, F_HIGH, amplitude, -1.1)
    return 0.45 + a1 * x - a3 * x**3


def test_intercept_of_a_cubic_from_sampled_tones():
    a1, a3 = 3.0, 40.0
    expected = measure.power_dbm(4 * a1 / (3 * a3) / (2 * 50.0))
    time = sample_times(2)
    input_dbm = expected - 30
    levels = linearity.two_tone_levels(
        time, two_tone_wave(time, input_dbm, a1, a3), F_LOW, F_HIGH, TSTART, TSTOP, LOAD
    )
    fund, im3 = linearity.two_tone_point(levels)
    assert fund - im3 == pytest.approx(60.0, abs=0.05)
    assert linearity.intercept_dbm(input_dbm, fund, im3) == pytest.approx(expected, abs=0.05)


def test_two_tone_slopes_of_a_cubic():
    time = sample_times(3)
    power = np.arange(-40.0, -29.0, 2.0)
    points = [
        linearity.two_tone_point(
            linearity.two_tone_levels(
                time, two_tone_wave(time, p, 3.0, 40.0), F_LOW, F_HIGH, TSTART, TSTOP, LOAD
            )
        )
        for p in power
    ]
    fund_slope = linearity.slope(power, [fund for fund, _ in points])
    im3_slope = linearity.slope(power, [im3 for _, im3 in points])
    assert fund_slope == pytest.approx(1.0, abs=0.01)
    assert im3_slope == pytest.approx(3.0, abs=0.03)
    linearity.check_slopes(fund_slope, im3_slope)


# levels and the worst product


def test_differential_power_in_two_loads():
    # 1 V peak across two 1 kohm loads in series: 0.25 mW
    assert linearity.differential_power_dbm(1.0, 1e3) == pytest.approx(
        10 * math.log10(0.25), abs=1e-9
    )
    assert linearity.differential_power_dbm(-2.0j, 1e3) == pytest.approx(
        10 * math.log10(1.0), abs=1e-9
    )


def test_two_tone_levels_of_known_tones():
    time = sample_times(4)
    wave = (
        cosine(time, F_LOW, 0.2, 0.3)
        + cosine(time, F_HIGH, 0.1, 1.0)
        + cosine(time, 2 * F_LOW - F_HIGH, 0.002, -0.5)
        + cosine(time, 2 * F_HIGH - F_LOW, 0.004, 2.0)
    )
    levels = linearity.two_tone_levels(time, wave, F_LOW, F_HIGH, TSTART, TSTOP, LOAD)
    expected = {
        "fund_low": 0.2,
        "fund_high": 0.1,
        "im3_low": 0.002,
        "im3_high": 0.004,
    }
    for name, amplitude in expected.items():
        assert levels[name] == pytest.approx(
            linearity.differential_power_dbm(amplitude, LOAD), abs=0.01
        )


@pytest.mark.parametrize("low, high", [(-60.0, -52.0), (-52.0, -60.0)])
def test_two_tone_point_takes_the_larger_product(low, high):
    fund, im3 = linearity.two_tone_point(
        {"fund_low": -10.0, "fund_high": -10.0, "im3_low": low, "im3_high": high}
    )
    assert im3 == -52.0
    assert fund == pytest.approx(-10.0, rel=1e-9)


@pytest.mark.parametrize("first, second", [(-10.0, -13.0), (-13.0, -10.0)])
def test_two_tone_point_averages_fundamental_power(first, second):
    fund, _ = linearity.two_tone_point(
        {"fund_low": first, "fund_high": second, "im3_low": -60.0, "im3_high": -61.0}
    )
    expected = 10 * math.log10((10 ** (-1.0) + 10 ** (-1.3)) / 2)
    assert fund == pytest.approx(expected, rel=1e-9)


def test_two_tone_point_rejects_missing_or_bad_levels():
    with pytest.raises(MeasurementError, match="lack"):
        linearity.two_tone_point({"fund_low": -10.0, "fund_high": -10.0, "im3_low": -60.0})
    with pytest.raises(MeasurementError, match="not finite"):
        linearity.two_tone_point(
            {"fund_low": -10.0, "fund_high": math.nan, "im3_low": -60.0, "im3_high": -61.0}
        )


@pytest.mark.parametrize("low, high", [(150e6, 100e6), (100e6, 100e6), (100e6, 250e6)])
def test_two_tone_frequencies_reject_bad_tones(low, high):
    with pytest.raises(MeasurementError):
        linearity.two_tone_frequencies(low, high)


def test_two_tone_levels_need_whole_periods():
    time = sample_times(5)
    wave = cosine(time, F_LOW, 0.2) + cosine(time, F_HIGH, 0.2)
    # 110 MHz puts its lower product at 90 MHz, which has no whole periods in 20 ns
    with pytest.raises(MeasurementError, match="whole number"):
        linearity.two_tone_levels(time, wave, F_LOW, 110e6, TSTART, TSTOP, LOAD)
