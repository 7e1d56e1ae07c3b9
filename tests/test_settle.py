import math

import numpy as np
import pytest

from datrix import post, settle
from datrix.post import measure_bench
from datrix.waveform import MeasurementError
from tests.signals import parse_figures, run_post, write_table

RAMP = 1e-6
END = 4e-6


# settle_time


@pytest.mark.parametrize("tau", [50e-9, 100e-9])
def test_settle_time_of_a_decay(tau):
    # 100 mV falling to the 5 mV band takes tau ln 20
    time = np.linspace(0, 2e-6, 20001)
    values = 0.8 + 0.1 * np.exp(-time / tau)

    settled = settle.settle_time(time, values, 0.8, 5e-3)

    assert settled == pytest.approx(tau * math.log(20), rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_takes_the_last_exit(sign):
    # inside the band at 1 us, outside again at 2 us for a 10 ns excursion
    time = np.linspace(0, 3e-6, 3001)
    values = 0.8 + sign * 20e-3 * ((time > 1.9995e-6) & (time < 2.0105e-6))

    settled = settle.settle_time(time, values, 0.8, 5e-3)

    assert settled == pytest.approx(2.0105e-6 + 0.75e-9, abs=1e-9)


def test_settle_time_inside_from_the_start():
    time = np.linspace(0, 1e-6, 11)

    assert settle.settle_time(time, 0.8 + 1e-3 * np.ones_like(time), 0.8, 5e-3) == 0.0


def test_settle_time_outside_at_the_end_fails():
    time = np.linspace(0, 1e-6, 11)
    values = 0.8 + np.linspace(0, 10e-3, 11)

    with pytest.raises(MeasurementError, match="last sample"):
        settle.settle_time(time, values, 0.8, 5e-3)


def test_settle_time_needs_a_band():
    with pytest.raises(MeasurementError, match="band"):
        settle.settle_time([0.0, 1.0], [0.0, 0.0], 0.0, 0.0)


# window_drift


@pytest.mark.parametrize("slope", [2e5, -2e5])
def test_window_drift_of_a_ramp(slope):
    # 20 ns window, 10 ns periods: the period means lie 10 ns apart
    time = np.linspace(0, 50e-9, 5001)
    values = 0.37 + slope * time + 3e-3 * np.sin(2 * math.pi * 1e8 * time)

    drift = settle.window_drift(time, values, 30e-9, 50e-9, 10e-9)

    assert drift == pytest.approx(slope * 10e-9, rel=1e-4)


def test_window_drift_period_must_fit():
    time = np.linspace(0, 50e-9, 501)

    with pytest.raises(MeasurementError, match="does not fit"):
        settle.window_drift(time, np.zeros_like(time), 30e-9, 50e-9, 30e-9)


# startup bench


def write_startup(folder, tau=100e-9, offset=0.0, supply=6.1e-3, end=END, ramp=RAMP, iref=100e-6):
    """Supply ramp to 1.2 V, load common mode following 0.65 of it, then settling with tau."""
    time = np.linspace(0, end, int(end / 2e-9) + 1)
    share = np.clip(time / ramp, 0, 1)
    vref = 0.78 * share
    after = np.clip(time - ramp, 0, None)
    if tau > END:
        settling = 20e-3 * np.sin(2 * math.pi * 1e7 * after)
    else:
        settling = 0.1 * np.exp(-after / tau)
    vcm_load = vref + offset + settling * (time > ramp)
    write_table(
        folder / "startup.txt",
        time,
        vcm_load=vcm_load,
        vref=vref,
        vbleed=0.2 * share,
        isupply=supply * share,
    )
    (folder / "ramp.txt").write_text(
        f"tramp = {ramp:.6e}\ntend = {end:.6e}\nvsupply = 1.2\niref_dc = {iref:.6e}\n"
    )


def test_startup_settle(tmp_path):
    write_startup(tmp_path, tau=100e-9, offset=8e-3)

    figures = dict(measure_bench("startup", tmp_path))

    assert list(figures) == ["settle_us", "load_cm_v", "load_cm_rest_error_mv", "supply_ma"]
    assert figures["settle_us"] == pytest.approx(1.0 + 0.1 * math.log(20), abs=3e-3)
    assert figures["load_cm_v"] == pytest.approx(0.788, abs=1e-4)
    assert figures["load_cm_rest_error_mv"] == pytest.approx(8.0, abs=0.05)
    assert figures["supply_ma"] == pytest.approx(6.1, abs=1e-3)


def test_startup_slow_settle_still_measured(tmp_path):
    write_startup(tmp_path, tau=300e-9)

    figures = dict(measure_bench("startup", tmp_path))

    assert figures["settle_us"] == pytest.approx(1.0 + 0.3 * math.log(20), abs=5e-3)


def test_startup_that_never_settles_fails(tmp_path):
    # a loop that rings on, 20 mV at 10 MHz to the end of the run
    write_startup(tmp_path, tau=1e9)

    result = run_post("startup", "--dir", tmp_path)

    assert result.returncode == 1
    assert result.stdout == ""
    assert "still moves" in result.stderr


def test_startup_slow_tail_fails(tmp_path):
    # inside the band over the last 0.5 us, but still falling by 6 mV there
    write_startup(tmp_path, tau=2e-6)

    result = run_post("startup", "--dir", tmp_path)

    assert result.returncode == 1
    assert "still moves by 6.34 mV" in result.stderr


@pytest.mark.parametrize("offset", [60e-3, -60e-3])
def test_startup_wrong_common_mode_fails(tmp_path, offset):
    write_startup(tmp_path, offset=offset)

    result = run_post("startup", "--dir", tmp_path)

    assert result.returncode == 1
    assert "wrong state: load common mode" in result.stderr


@pytest.mark.parametrize("supply", [1.0e-3, 9.0e-3])
def test_startup_wrong_supply_current_fails(tmp_path, supply):
    write_startup(tmp_path, supply=supply)

    result = run_post("startup", "--dir", tmp_path)

    assert result.returncode == 1
    assert "wrong state: supply current" in result.stderr


def test_startup_still_moving_fails(tmp_path):
    write_startup(tmp_path)
    table = (tmp_path / "startup.txt").read_text().splitlines()
    rows = [line.split() for line in table[1:]]
    # a 3 mV ramp over the last 0.5 us stays inside the band
    for fields in rows:
        time = float(fields[0])
        if time > END - 0.5e-6:
            fields[1] = f"{float(fields[1]) + 3e-3 * (time - END + 0.5e-6) / 0.5e-6:.8e}"
    (tmp_path / "startup.txt").write_text(
        "\n".join([table[0]] + ["  ".join(fields) for fields in rows]) + "\n"
    )

    result = run_post("startup", "--dir", tmp_path)

    assert result.returncode == 1
    assert "still moves" in result.stderr


def test_startup_cli(tmp_path):
    write_startup(tmp_path)

    result = run_post("startup", "--dir", tmp_path)

    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["settle_us"] == pytest.approx(1.3, abs=3e-3)


def test_startup_short_run_fails(tmp_path):
    write_startup(tmp_path, end=1.2e-6)

    result = run_post("startup", "--dir", tmp_path)

    assert result.returncode == 1
    assert "no final span" in result.stderr


def test_startup_missing_column_fails(tmp_path):
    write_startup(tmp_path)
    text = (tmp_path / "startup.txt").read_text().replace("isupply", "ibias")
    (tmp_path / "startup.txt").write_text(text)

    result = run_post("startup", "--dir", tmp_path)

    assert result.returncode == 1
    assert "missing column 'isupply'" in result.stderr


# centred_average


def test_centred_average_removes_whole_periods():
    time = np.linspace(0, 200e-9, 20001)
    values = 0.78 + 1e5 * time + 20e-3 * np.sin(2 * math.pi * 1e9 * time)

    centre, mean = settle.centred_average(time, values, 10e-9)

    assert centre[0] == pytest.approx(5e-9) and centre[-1] == pytest.approx(195e-9)
    assert np.max(np.abs(mean - (0.78 + 1e5 * centre))) < 1e-6


def test_centred_average_needs_a_longer_run():
    time = np.linspace(0, 10e-9, 11)

    with pytest.raises(MeasurementError, match="longer run"):
        settle.centred_average(time, np.zeros_like(time), 10e-9)


# wakeup bench

EDGE = 50e-9
WAKE_END = 3e-6
HELD_END = 1e-6

LOAD_CM = 0.78
IF_CM = 0.42
SUPPLY = 6.1e-3


def write_wakeup(
    folder,
    tau=100e-9,
    if_tau=None,
    supply_tau=None,
    offset=0.0,
    supply=SUPPLY,
    off_supply=0.5e-6,
    ripple=0.0,
    end=WAKE_END,
    iref=100e-6,
    held_shift=(0.0, 0.0, 0.0),
    step=1e-9,
):
    """Off until the pd edge, then the load and IF common modes and the supply settle with their own tau.

    The held run, pd low throughout, sits at the final state shifted by held_shift
    (load common mode, IF common mode, supply).
    """
    if_tau = tau if if_tau is None else if_tau
    supply_tau = tau if supply_tau is None else supply_tau
    time = np.linspace(0, end, round(end / step) + 1)
    on = time > EDGE + 0.5e-9
    after = np.clip(time - EDGE, 0, None)

    def settling(step, time_constant):
        if time_constant > end:
            return 20e-3 * np.sin(2 * math.pi * 1e7 * after)
        return step * np.exp(-after / time_constant)

    lo_ripple = ripple * np.sin(2 * math.pi * 1e9 * time)
    vcm_load = np.where(on, LOAD_CM + offset + settling(0.42, tau), 1.2) + lo_ripple
    vcm_if = np.where(on, IF_CM + settling(-0.42, if_tau), 0.0) + lo_ripple
    isupply = np.where(on, supply * (1 - np.exp(-after / supply_tau)), off_supply)
    write_table(
        folder / "wakeup.txt",
        time,
        vcm_load=vcm_load,
        vcm_if=vcm_if,
        vref=np.where(on, LOAD_CM, 1.2),
        isupply=isupply,
    )

    held_time = np.linspace(0, HELD_END, round(HELD_END / step) + 1)
    flat = np.ones_like(held_time)
    write_table(
        folder / "held.txt",
        held_time,
        vcm_load=(LOAD_CM + offset + held_shift[0]) * flat,
        vcm_if=(IF_CM + held_shift[1]) * flat + ripple * np.sin(2 * math.pi * 1e9 * held_time),
        vref=LOAD_CM * flat,
        isupply=supply * (1 + held_shift[2]) * flat,
    )
    (folder / "edge.txt").write_text(
        f"tpd = {EDGE:.6e}\ntfall = 1e-9\ntend = {end:.6e}\ntheld = {HELD_END:.6e}\niref_dc = {iref:.6e}\n"
    )


@pytest.mark.parametrize("tau", [50e-9, 200e-9])
def test_wakeup_from_the_edge(tmp_path, tau):
    # 420 mV falling to the 5 mV band takes tau ln 84, the supply to 3% tau ln 33
    write_wakeup(tmp_path, tau=tau, offset=4e-3)

    figures = dict(measure_bench("wakeup", tmp_path))

    assert list(figures) == [
        "wakeup_us",
        "load_cm_v",
        "if_cm_v",
        "load_cm_rest_error_mv",
        "supply_ma",
        "off_supply_ua",
        "held_if_cm_error_mv",
    ]
    assert figures["wakeup_us"] == pytest.approx(tau * math.log(84) * 1e6, rel=5e-3)
    assert figures["load_cm_v"] == pytest.approx(LOAD_CM + 4e-3, abs=1e-5)
    assert figures["if_cm_v"] == pytest.approx(IF_CM, abs=1e-5)
    assert figures["load_cm_rest_error_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["supply_ma"] == pytest.approx(SUPPLY * 1e3, rel=1e-3)
    assert figures["off_supply_ua"] == pytest.approx(0.5, rel=1e-3)
    assert figures["held_if_cm_error_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("load_tau, if_tau", [(100e-9, 400e-9), (400e-9, 100e-9)])
def test_wakeup_waits_for_the_slower_common_mode(tmp_path, load_tau, if_tau):
    # a follower that starts late leaves the load settled and the IF outputs not
    write_wakeup(tmp_path, tau=load_tau, if_tau=if_tau, end=6e-6)

    figures = dict(measure_bench("wakeup", tmp_path))

    assert figures["wakeup_us"] == pytest.approx(0.4 * math.log(84), rel=5e-3)


def test_wakeup_waits_for_the_supply_current(tmp_path):
    # the supply reaches 3% of its final value after tau ln 33.3
    write_wakeup(tmp_path, tau=50e-9, supply_tau=400e-9, end=6e-6)

    figures = dict(measure_bench("wakeup", tmp_path))

    share = post.SUPPLY_SETTLE_SHARE
    assert figures["wakeup_us"] == pytest.approx(0.4 * math.log(1 / share), rel=5e-3)


def test_wakeup_that_never_settles_fails(tmp_path):
    # a loop that rings on, 20 mV at 10 MHz to the end of the run
    write_wakeup(tmp_path, tau=1e9)

    result = run_post("wakeup", "--dir", tmp_path)

    assert result.returncode == 1
    assert result.stdout == ""
    assert "still moves" in result.stderr


# each bound of the final state as (settings at a share of the bound, message when outside)
WAKEUP_BOUNDS = {
    "held load common mode": (
        lambda share: {"held_shift": (share * post.SETTLE_BAND, 0.0, 0.0)},
        "wrong state: vcm_load",
    ),
    "held IF common mode": (
        lambda share: {"held_shift": (0.0, share * post.SETTLE_BAND, 0.0)},
        "wrong state: vcm_if",
    ),
    "held supply": (
        lambda share: {"held_shift": (0.0, 0.0, share * post.SUPPLY_SETTLE_SHARE)},
        "wrong state: isupply",
    ),
    # the held run sits at the same wrong state, so only the loop reference catches it
    "loop reference": (
        lambda share: {"offset": share * post.LOAD_CM_TOLERANCE},
        "wrong state: load common mode",
    ),
    "expected supply": (
        lambda share: {"supply": post.SUPPLY_A * (1 + share * post.SUPPLY_TOLERANCE)},
        "wrong state: supply current",
    ),
}


@pytest.mark.parametrize("bound", WAKEUP_BOUNDS)
@pytest.mark.parametrize("sign", [1, -1])
def test_wakeup_bounds_of_the_final_state(tmp_path, bound, sign):
    # just inside a bound passes, just outside fails, on either side
    settings, message = WAKEUP_BOUNDS[bound]
    write_wakeup(tmp_path, **settings(sign * 0.9))
    assert dict(measure_bench("wakeup", tmp_path))["wakeup_us"] > 0

    write_wakeup(tmp_path, **settings(sign * 1.1))
    result = run_post("wakeup", "--dir", tmp_path)

    assert result.returncode == 1
    assert message in result.stderr


def test_wakeup_not_off_before_the_edge_fails(tmp_path):
    share = post.OFF_SHARE
    write_wakeup(tmp_path, off_supply=0.9 * share * post.SUPPLY_A)
    assert dict(measure_bench("wakeup", tmp_path))["off_supply_ua"] > 0

    write_wakeup(tmp_path, off_supply=1.1 * share * post.SUPPLY_A)
    result = run_post("wakeup", "--dir", tmp_path)

    assert result.returncode == 1
    assert "not off before the pd edge" in result.stderr


def test_wakeup_short_run_fails(tmp_path):
    write_wakeup(tmp_path, end=0.5e-6)

    result = run_post("wakeup", "--dir", tmp_path)

    assert result.returncode == 1
    assert "no final span" in result.stderr


def test_wakeup_short_held_run_fails(tmp_path):
    write_wakeup(tmp_path)
    edge = (tmp_path / "edge.txt").read_text().replace(f"theld = {HELD_END:.6e}", "theld = 4.000000e-07")
    (tmp_path / "edge.txt").write_text(edge)

    result = run_post("wakeup", "--dir", tmp_path)

    assert result.returncode == 1
    assert "held run" in result.stderr


def test_wakeup_cli(tmp_path):
    write_wakeup(tmp_path)

    result = run_post("wakeup", "--dir", tmp_path)

    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["wakeup_us"] == pytest.approx(0.1 * math.log(84), rel=5e-3)


# wake-up with the LO on


def write_wakeup_lo(folder, peak_p, peak_n):
    """A wake-up with 30 mV of LO ripple and gate lines that peak once each after the edge."""
    write_wakeup(folder, ripple=30e-3, step=0.125e-9)
    table = (folder / "wakeup.txt").read_text().splitlines()
    time = np.array([float(line.split()[0]) for line in table[1:]])
    gate_p = 1.0 + (peak_p - 1.0) * np.exp(-(((time - 150e-9) / 5e-9) ** 2))
    gate_n = 1.0 + (peak_n - 1.0) * np.exp(-(((time - 250e-9) / 5e-9) ** 2))
    # a higher value before the edge is not part of the wake-up
    gate_p = np.where(time < EDGE, 1.5, gate_p)
    rows = [line + f"  {p:.8e}  {n:.8e}" for line, p, n in zip(table[1:], gate_p, gate_n)]
    (folder / "wakeup.txt").write_text(table[0] + "  vgq_p  vgq_n\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize("peak_p, peak_n", [(1.31, 1.29), (1.29, 1.31)])
def test_wakeup_lo_gate_peak(tmp_path, peak_p, peak_n):
    # 30 mV of ripple at 1 GHz would keep every sample outside the 5 mV band
    # without the 10 ns average
    write_wakeup_lo(tmp_path, peak_p, peak_n)

    figures = dict(measure_bench("wakeup_lo", tmp_path))

    assert figures["quad_gate_peak_v"] == pytest.approx(1.31, abs=1e-4)
    assert figures["wakeup_us"] == pytest.approx(0.1 * math.log(84), rel=5e-3)


def test_wakeup_without_average_fails_on_lo_ripple(tmp_path):
    write_wakeup_lo(tmp_path, 1.3, 1.3)

    result = run_post("wakeup", "--dir", tmp_path)

    assert result.returncode == 1
    assert "still moves" in result.stderr


# the expected supply follows the reference current


@pytest.mark.parametrize("iref, supply", [(120e-6, 8.0e-3), (80e-6, 4.8e-3)])
def test_startup_supply_scales_with_iref(tmp_path, iref, supply):
    write_startup(tmp_path, supply=supply, iref=iref)

    figures = dict(measure_bench("startup", tmp_path))

    assert figures["supply_ma"] == pytest.approx(supply * 1e3, abs=1e-3)


@pytest.mark.parametrize("iref, supply", [(120e-6, 5.0e-3), (80e-6, 7.8e-3)])
def test_startup_supply_against_the_wrong_iref_fails(tmp_path, iref, supply):
    # each supply is right for the other end of the range
    write_startup(tmp_path, supply=supply, iref=iref)

    result = run_post("startup", "--dir", tmp_path)

    assert result.returncode != 0
    assert "wrong state: supply current" in result.stderr


def test_wakeup_supply_scales_with_iref(tmp_path):
    write_wakeup(tmp_path, supply=7.9e-3, iref=120e-6)

    figures = dict(measure_bench("wakeup", tmp_path))

    assert figures["supply_ma"] == pytest.approx(7.9, abs=1e-3)


@pytest.mark.parametrize("name", ["ramp.txt", "edge.txt"])
def test_no_iref_printed_fails(tmp_path, name):
    bench = "startup" if name == "ramp.txt" else "wakeup"
    write_bench(bench, tmp_path)
    path = tmp_path / name
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "iref_dc" not in line))

    result = run_post(bench, "--dir", tmp_path)

    assert result.returncode != 0
    assert "printed no iref_dc" in result.stderr


# start-up and wake-up read their files alike

BENCH_FILES = [("startup", "startup.txt", "ramp.txt"), ("wakeup", "wakeup.txt", "edge.txt")]


def write_bench(bench, folder):
    (write_startup if bench == "startup" else write_wakeup)(folder)


@pytest.mark.parametrize("bench, table, settings", BENCH_FILES)
def test_missing_settings_file_fails(tmp_path, bench, table, settings):
    write_bench(bench, tmp_path)
    (tmp_path / settings).unlink()

    result = run_post(bench, "--dir", tmp_path)

    assert result.returncode == 1
    assert f"{settings}: file not found" in result.stderr


@pytest.mark.parametrize("bench, table, settings", BENCH_FILES)
def test_garbled_table_fails(tmp_path, bench, table, settings):
    write_bench(bench, tmp_path)
    text = (tmp_path / table).read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / table).write_text("\n".join(text) + "\n")

    result = run_post(bench, "--dir", tmp_path)

    assert result.returncode == 1
    assert "line 6: not a number" in result.stderr


# known answers for the wake-up's own bounds, so that a bound moved in the code fails here


def test_wakeup_supply_band_known_answer(tmp_path):
    # a supply rising with 400 ns comes within 3% after 0.4 ln(33.3) = 1.4026 us
    write_wakeup(tmp_path, tau=50e-9, supply_tau=400e-9, end=6e-6)

    assert dict(measure_bench("wakeup", tmp_path))["wakeup_us"] == pytest.approx(1.4026, rel=1e-3)


@pytest.mark.parametrize("offset, fails", [(25e-3, False), (-25e-3, False), (40e-3, True), (-40e-3, True)])
def test_wakeup_load_cm_known_answer(tmp_path, offset, fails):
    # 40 mV from the loop's reference is a wrong state, 25 mV is not
    write_wakeup(tmp_path, offset=offset)

    result = run_post("wakeup", "--dir", tmp_path)

    assert (result.returncode == 1) == fails
    assert ("wrong state: load common mode" in result.stderr) == fails


@pytest.mark.parametrize("share, fails", [(0.008, False), (0.015, True)])
def test_wakeup_off_supply_known_answer(tmp_path, share, fails):
    # 1.5% of the running 6.3 mA before the edge is not off, 0.8% is
    write_wakeup(tmp_path, off_supply=share * 6.3e-3)

    result = run_post("wakeup", "--dir", tmp_path)

    assert (result.returncode == 1) == fails
