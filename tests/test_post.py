import math
import os
import re

import numpy as np
import pytest

from datrix.post import measure_bench
from datrix.waveform import MeasurementError
from tests.signals import (
    CASES,
    FIF,
    FLO,
    FRF,
    TSTART,
    TSTOP,
    cosine,
    parse_figures,
    run_post,
    sample_times,
    startup,
    write_table,
    write_tones,
)

FIGURE_LINE = re.compile(r"^[a-z0-9_]+ = [-+0-9.e]+(inf|nan)?$")


def mixer_outputs(time, rf_amp, if_amp):
    """vif and vrf with DC, LO products and a startup transient before TSTART."""
    vrf = (
        cosine(time, FRF, rf_amp, 0.4)
        + cosine(time, FLO, 0.3)
        + cosine(time, 2 * FLO, 0.1)
        + cosine(time, FRF + FLO, 0.2)
    )
    vif = (
        0.004
        + cosine(time, FIF, if_amp * (1 + startup(time)), 1.1)
        + cosine(time, 2 * FLO, 0.05)
        + 0.2 * startup(time)
    )
    return vif, vrf


# conversion


def write_conversion(folder, time, vif, vrf, drift=0.0, load_error=0.0, pin_amp=14e-3):
    """Conversion table; the IF common mode ramps by drift across the window."""
    ramp = np.clip((time - TSTART) / (TSTOP - TSTART), 0.0, 1.0)
    vpin = cosine(time, FRF, pin_amp, 0.9) + cosine(time, FLO, 0.02) + cosine(time, 2 * FLO, 0.01)
    vcm_if = 0.37 + drift * ramp + cosine(time, 2 * FLO, 2e-3) + 0.05 * startup(time)
    vref = 0.78 + cosine(time, 2 * FLO, 1e-4)
    vcm_load = vref + load_error + cosine(time, 2 * FLO, 3e-3)
    vbleed = 0.12 + cosine(time, FLO, 4e-3)
    write_table(
        folder / "conversion.txt",
        time,
        vif=vif,
        vrf=vrf,
        vcm_if=vcm_if,
        vcm_load=vcm_load,
        vref=vref,
        vbleed=vbleed,
        vpin=vpin,
    )


def test_conversion(tmp_path):
    time = sample_times(0)
    vif, vrf = mixer_outputs(time, 10e-3, 25e-3)
    write_conversion(tmp_path, time, vif, vrf)
    write_tones(tmp_path)

    figures = dict(measure_bench("conversion", tmp_path))

    assert list(figures) == [
        "if_amp_mv",
        "rf_amp_mv",
        "gain_db",
        "if_cm_drift_mv",
        "load_cm_error_mv",
        "bleed_gate_v",
        "pin_amp_mv",
        "gain_pins_db",
    ]
    assert figures["if_amp_mv"] == pytest.approx(25.0, rel=1e-3)
    assert figures["rf_amp_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2.5), abs=0.01)
    assert figures["if_cm_drift_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["load_cm_error_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["bleed_gate_v"] == pytest.approx(0.12, abs=1e-5)
    assert figures["pin_amp_mv"] == pytest.approx(14.0, rel=1e-3)
    assert figures["gain_pins_db"] == pytest.approx(20 * math.log10(25 / 14), abs=0.01)


def test_conversion_with_the_lo_above_the_rf(tmp_path):
    # the IF is the difference of the two, whichever lies above
    time = sample_times(4)
    vif, vrf = mixer_outputs(time, 10e-3, 25e-3)
    write_conversion(tmp_path, time, vif, vrf)
    write_tones(tmp_path, flo=FRF + FIF)

    figures = dict(measure_bench("conversion", tmp_path))

    assert figures["gain_db"] == pytest.approx(20 * math.log10(2.5), abs=0.01)
    assert figures["if_cm_drift_mv"] == pytest.approx(0.0, abs=1e-3)


# pin amplitudes above and below the gate amplitude, so a gain taken from the gates fails
@pytest.mark.parametrize("pin_amp, gate_amp", [(14e-3, 10e-3), (8e-3, 12e-3)])
def test_conversion_gain_from_the_pins(tmp_path, pin_amp, gate_amp):
    time = sample_times(2)
    vif, vrf = mixer_outputs(time, gate_amp, 25e-3)
    write_conversion(tmp_path, time, vif, vrf, pin_amp=pin_amp)
    write_tones(tmp_path)

    figures = dict(measure_bench("conversion", tmp_path))

    assert figures["gain_db"] == pytest.approx(20 * math.log10(25e-3 / gate_amp), abs=0.01)
    assert figures["gain_pins_db"] == pytest.approx(20 * math.log10(25e-3 / pin_amp), abs=0.01)


def test_conversion_without_the_pins(tmp_path):
    time = sample_times(5)
    vif, vrf = mixer_outputs(time, 10e-3, 25e-3)
    write_conversion(tmp_path, time, vif, vrf)
    table = (tmp_path / "conversion.txt").read_text().splitlines()
    cut = [" ".join(line.split()[:-1]) for line in table]
    (tmp_path / "conversion.txt").write_text("\n".join(cut) + "\n")
    write_tones(tmp_path)

    with pytest.raises(MeasurementError, match="missing column 'vpin'"):
        measure_bench("conversion", tmp_path)


# a ramp across the 20 ns window moves the mean of the last 10 ns IF period
# by half the ramp from that of the first
@pytest.mark.parametrize("drift", [4e-3, -4e-3])
def test_conversion_if_drift(tmp_path, drift):
    time = sample_times(3)
    vif, vrf = mixer_outputs(time, 10e-3, 25e-3)
    write_conversion(tmp_path, time, vif, vrf, drift=drift)
    write_tones(tmp_path)

    figures = dict(measure_bench("conversion", tmp_path))

    assert figures["if_cm_drift_mv"] == pytest.approx(drift / 2 * 1e3, abs=2e-3)


@pytest.mark.parametrize("error", [12e-3, -7e-3])
def test_conversion_load_cm_error(tmp_path, error):
    time = sample_times(4)
    vif, vrf = mixer_outputs(time, 10e-3, 25e-3)
    write_conversion(tmp_path, time, vif, vrf, load_error=error)
    write_tones(tmp_path)

    figures = dict(measure_bench("conversion", tmp_path))

    assert figures["load_cm_error_mv"] == pytest.approx(error * 1e3, abs=1e-3)


def test_conversion_without_common_modes(tmp_path):
    time = sample_times(5)
    vif, vrf = mixer_outputs(time, 10e-3, 25e-3)
    write_table(tmp_path / "conversion.txt", time, vif=vif, vrf=vrf)
    write_tones(tmp_path)

    with pytest.raises(MeasurementError, match="missing column 'vcm_if'"):
        measure_bench("conversion", tmp_path)


def test_conversion_loss(tmp_path):
    time = sample_times(1)
    vif, vrf = mixer_outputs(time, 40e-3, 10e-3)
    write_conversion(tmp_path, time, vif, vrf)
    write_tones(tmp_path)

    figures = dict(measure_bench("conversion", tmp_path))

    assert figures["gain_db"] == pytest.approx(-12.0412, abs=0.01)


def test_conversion_partial_periods(tmp_path):
    time = sample_times(0)
    vif, vrf = mixer_outputs(time, 10e-3, 25e-3)
    write_conversion(tmp_path, time, vif, vrf)
    write_tones(tmp_path, tstart=12.5e-9)

    result = run_post("conversion", "--dir", tmp_path)

    assert result.returncode == 1
    assert "not a whole number" in result.stderr
    assert result.stdout == ""


# compression


def write_compression(folder):
    time = sample_times(2)
    for name, rf_amp, if_amp in (
        ("small", 10e-3, 25e-3),
        ("large", 200e-3, 500e-3 * 10 ** (-1.2 / 20)),
    ):
        vif, vrf = mixer_outputs(time, rf_amp, if_amp)
        write_table(folder / f"{name}.txt", time, vif=vif, vrf=vrf)
    write_tones(folder)


def test_compression(tmp_path):
    write_compression(tmp_path)

    figures = dict(measure_bench("compression", tmp_path))

    assert list(figures) == ["gain_small_db", "gain_large_db", "compression_db"]
    assert figures["gain_small_db"] == pytest.approx(7.9588, abs=0.01)
    assert figures["gain_large_db"] == pytest.approx(6.7588, abs=0.01)
    assert figures["compression_db"] == pytest.approx(1.2, abs=0.005)


def test_compression_gain_rises(tmp_path):
    # expansion reads as a negative compression, not as its size
    write_compression(tmp_path)
    time = sample_times(2)
    vif, vrf = mixer_outputs(time, 200e-3, 500e-3 * 10 ** (1.0 / 20))
    write_table(tmp_path / "large.txt", time, vif=vif, vrf=vrf)

    figures = dict(measure_bench("compression", tmp_path))

    assert figures["compression_db"] == pytest.approx(-1.0, abs=0.005)


def test_compression_broken_large_prints_nothing(tmp_path):
    write_compression(tmp_path)
    (tmp_path / "large.txt").unlink()

    result = run_post("compression", "--dir", tmp_path)

    assert result.returncode == 1
    assert result.stderr.startswith("datrix.post: error:")
    assert "large.txt" in result.stderr
    assert result.stdout == ""


# headroom

# Each case flips which side is worst for every pick. The drains and sources
# dip with the LO so that the quad device that is off meets a lower vds than
# any device that conducts.
HEADROOM_CASES = {
    "pp": dict(drains=(0.90, 1.00), sources=(0.50, 0.45), gates=(0.30, 0.25),
               pairs=(0.20, 0.15)),
    "pn": dict(drains=(0.90, 1.00), sources=(0.45, 0.50), gates=(0.25, 0.30),
               pairs=(0.15, 0.20)),
    "np": dict(drains=(1.00, 0.90), sources=(0.50, 0.45), gates=(0.30, 0.25),
               pairs=(0.18, 0.25)),
    "nn": dict(drains=(1.00, 0.90), sources=(0.45, 0.50), gates=(0.25, 0.30),
               pairs=(0.25, 0.12)),
}
DIP = 0.1


@pytest.mark.parametrize("case", HEADROOM_CASES)
def test_headroom(tmp_path, case):
    spec = HEADROOM_CASES[case]
    time = sample_times(3)
    swing = cosine(time, FIF, 1.0)
    lo = cosine(time, FLO, 1.0)
    dip = DIP * np.clip(lo, 0.0, None)
    early = startup(time)

    columns = dict(
        vgq_p=1.0 + spec["gates"][0] * lo + 0.5 * early,
        vgq_n=1.0 - spec["gates"][1] * lo + 0.5 * early,
        vqd_p=spec["drains"][0] - dip - 0.5 * early,
        vqd_n=spec["drains"][1] + dip - 0.5 * early,
        vqs_p=spec["sources"][0] - dip,
        vqs_n=spec["sources"][1] + dip,
    )
    columns["vps_p"] = columns["vqs_p"] - spec["pairs"][0] + 0.05 * swing + 0.3 * early
    columns["vps_n"] = columns["vqs_n"] - spec["pairs"][1] + 0.05 * swing + 0.3 * early
    columns["vtail"] = 0.25 + 0.03 * cosine(time, 2 * FIF, 1.0) - 0.2 * early
    write_table(tmp_path / "headroom.txt", time, **columns)
    write_tones(tmp_path)

    figures = dict(measure_bench("headroom", tmp_path))

    assert figures == pytest.approx(
        {
            "quad_gate_peak_v": 1.0 + max(spec["gates"]),
            "quad_vds_min_v": min(spec["drains"]) - max(spec["sources"]),
            "pair_vds_min_v": min(spec["pairs"]) - 0.05,
            "tail_vds_min_v": 0.22,
        },
        abs=1e-5,
    )
    assert list(figures) == [
        "quad_gate_peak_v",
        "quad_vds_min_v",
        "pair_vds_min_v",
        "tail_vds_min_v",
    ]


def test_headroom_quad_never_on(tmp_path):
    time = sample_times(3)
    columns = {name: np.full(len(time), 0.5) for name in (
        "vgq_p", "vgq_n", "vqd_p", "vqd_n", "vqs_p", "vqs_n",
        "vps_p", "vps_n", "vtail")}
    write_table(tmp_path / "headroom.txt", time, **columns)
    write_tones(tmp_path)
    with pytest.raises(MeasurementError, match="never conducts"):
        measure_bench("headroom", tmp_path)


# offset


@pytest.mark.parametrize("offset", [3.5e-3, -3.5e-3])
def test_offset(tmp_path, offset):
    time = sample_times(4)
    vif = offset + cosine(time, FIF, 0.03) + cosine(time, 2 * FLO, 0.01) + 0.1 * startup(time)
    write_table(tmp_path / "offset.txt", time, vif=vif)
    write_tones(tmp_path)

    figures = measure_bench("offset", tmp_path)

    assert figures == [("offset_mv", pytest.approx(offset * 1e3, abs=1e-3))]


# isolation


@pytest.mark.parametrize("sides", [(2e-3, 1e-3), (0.5e-3, 3e-3)])
def test_isolation(tmp_path, sides):
    time = sample_times(5)
    lo_p, lo_n = sides
    lo2_p, lo2_n = 0.7e-3, 0.2e-3
    rf = cosine(time, FRF, 0.02)
    vrs_p = 0.3 + cosine(time, FLO, lo_p, 0.2) + cosine(time, 2 * FLO, lo2_p) + rf
    vrs_n = 0.3 + cosine(time, FLO, lo_n, 2.0) + cosine(time, 2 * FLO, lo2_n, 1.0) - rf
    vrs_p = vrs_p + 0.01 * startup(time)
    write_table(tmp_path / "isolation.txt", time, vrs_p=vrs_p, vrs_n=vrs_n)
    write_tones(tmp_path, vlo=0.632, rsrc=50.0)

    figures = dict(measure_bench("isolation", tmp_path))

    available = 2 * 0.632**2 / (8 * 50.0)
    p_lo = (lo_p**2 + lo_n**2) / (2 * 50.0)
    p_lo2 = (lo2_p**2 + lo2_n**2) / (2 * 50.0)
    assert list(figures) == ["lo_rf_isolation_db", "lo2_rf_isolation_db", "p_lo_dbm", "p_lo2_dbm"]
    assert figures == pytest.approx(
        {
            "lo_rf_isolation_db": 10 * math.log10(available / p_lo),
            "lo2_rf_isolation_db": 10 * math.log10(available / p_lo2),
            "p_lo_dbm": 10 * math.log10(p_lo / 1e-3),
            "p_lo2_dbm": 10 * math.log10(p_lo2 / 1e-3),
        },
        abs=0.01,
    )


def test_isolation_known_numbers(tmp_path):
    time = sample_times(6)
    vrs_p = cosine(time, FLO, 2e-3) + cosine(time, 2 * FLO, 0.1e-3)
    vrs_n = cosine(time, FLO, -1e-3, 0.5) + cosine(time, 2 * FLO, 0.1e-3, 1.0)
    write_table(tmp_path / "isolation.txt", time, vrs_p=vrs_p, vrs_n=vrs_n)
    write_tones(tmp_path, vlo=0.632, rsrc=50.0)

    figures = dict(measure_bench("isolation", tmp_path))

    assert figures["p_lo_dbm"] == pytest.approx(-43.0103, abs=0.005)
    assert figures["p_lo2_dbm"] == pytest.approx(-66.9897, abs=0.005)
    assert figures["lo_rf_isolation_db"] == pytest.approx(46.0143, abs=0.005)
    assert figures["lo2_rf_isolation_db"] == pytest.approx(69.9937, abs=0.005)


# power


def test_power(tmp_path):
    time = sample_times(7)
    ripple = cosine(time, FLO, 1.0)
    vdd = 1.5 + 5e-3 * ripple
    idd = 4e-3 + cosine(time, FIF, 1e-3) + 0.5e-3 * ripple + 2e-3 * startup(time)
    write_table(tmp_path / "power.txt", time, vsup=vdd, idd=idd)
    write_tones(tmp_path)

    # 1.5 V * 4 mA plus the in-phase ripple, 5 mV * 0.5 mA / 2
    assert measure_bench("power", tmp_path) == [("power_mw", pytest.approx(6.00125, abs=1e-4))]


# command line


def test_cli_prints_figures(tmp_path):
    time = sample_times(8)
    vif, vrf = mixer_outputs(time, 10e-3, 25e-3)
    write_conversion(tmp_path, time, vif, vrf)
    write_tones(tmp_path)

    result = run_post("conversion", "--dir", tmp_path)

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 8
    assert all(FIGURE_LINE.match(line) for line in lines)
    figures = parse_figures(result.stdout)
    assert figures["gain_db"] == pytest.approx(7.9588, abs=0.01)


def test_cli_signoff_dir(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n")
    time = sample_times(9)
    write_table(tmp_path / "offset.txt", time, vif=-2e-3 + cosine(time, FIF, 0.01))
    write_tones(tmp_path)

    by_env = run_post("offset", signoff_dir=tmp_path)
    overridden = run_post("offset", "--dir", tmp_path, signoff_dir=CASES / "missing_file")

    for result in (by_env, overridden):
        assert result.returncode == 0, result.stderr
        assert parse_figures(result.stdout)["offset_mv"] == pytest.approx(-2.0, abs=1e-3)


def test_cli_under_signoff_needs_the_run_deck(tmp_path):
    time = sample_times(9)
    write_table(tmp_path / "offset.txt", time, vif=-2e-3 + cosine(time, FIF, 0.01))
    write_tones(tmp_path)

    result = run_post("offset", signoff_dir=tmp_path)

    assert result.returncode == 1
    assert result.stdout == ""
    assert "no run deck run.sp" in result.stderr


# result files left from an earlier run


def write_offset_run(folder):
    time = sample_times(9)
    write_table(folder / "offset.txt", time, vif=-2e-3 + cosine(time, FIF, 0.01))
    write_tones(folder)


def deck_after(folder, *names):
    """The run's deck, one second newer than the named files."""
    deck = folder / "run.sp"
    deck.write_text("* deck\n")
    newest = max((folder / name).stat().st_mtime_ns for name in names)
    os.utime(deck, ns=(newest + 10**9, newest + 10**9))


@pytest.mark.parametrize("stale", ["offset.txt", "tones.txt"])
def test_stale_result_file_is_refused(tmp_path, stale):
    write_offset_run(tmp_path)
    deck_after(tmp_path, stale)
    fresh = {"offset.txt", "tones.txt"} - {stale}
    for name in fresh:
        newer = (tmp_path / "run.sp").stat().st_mtime_ns + 10**9
        os.utime(tmp_path / name, ns=(newer, newer))

    with pytest.raises(MeasurementError, match=f"{stale} is older than run.sp"):
        measure_bench("offset", tmp_path)

    result = run_post("offset", signoff_dir=tmp_path)
    assert result.returncode == 1
    assert f"{stale} is older than run.sp" in result.stderr


def test_result_files_after_the_deck_are_read(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n")
    write_offset_run(tmp_path)

    result = run_post("offset", signoff_dir=tmp_path)

    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["offset_mv"] == pytest.approx(-2.0, abs=1e-3)


@pytest.mark.parametrize(
    "bench, case, message",
    [
        ("offset", "missing_file", "offset.txt: file not found"),
        ("offset", "empty", "offset.txt: empty file"),
        ("offset", "header_only", "offset.txt: no data rows"),
        ("offset", "garbled", "offset.txt: line 4"),
        ("offset", "nan", "non-finite value"),
        ("offset", "missing_column", "missing column 'vif'"),
        ("offset", "outside_window", "outside the data"),
        ("power", "missing_column", "missing column 'idd'"),
        ("conversion", "outside_window", "outside the data"),
        ("bogus", "empty", "unknown bench 'bogus'"),
    ],
)
def test_cli_faults(bench, case, message):
    result = run_post(bench, "--dir", CASES / case)

    assert result.returncode == 1
    assert result.stdout == ""
    errors = result.stderr.splitlines()
    assert len(errors) == 1
    assert errors[0].startswith("datrix.post: error:")
    assert message in errors[0]


@pytest.mark.parametrize("args", [[], ["offset"], ["offset", "--dir"]])
def test_cli_usage_faults(args):
    result = run_post(*args)

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("datrix.post: error:")
