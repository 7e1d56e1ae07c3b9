import argparse
import math
import os
import sys
from pathlib import Path

from datrix import loop, measure, settle
from datrix.waveform import MeasurementError, read_table, read_tones


# signoff writes the run's deck here just before ngspice starts
RUN_DECK = "run.sp"


class RunFolder:
    """A run folder whose result files may not be older than the run's deck, where the deck is there."""

    def __init__(self, path, need_deck=False):
        self.path = Path(path)
        deck = self.path / RUN_DECK
        if need_deck and not deck.is_file():
            raise MeasurementError(f"{self.path}: no run deck {RUN_DECK}")
        self.since = deck.stat().st_mtime_ns if deck.is_file() else None

    def __truediv__(self, name):
        path = self.path / name
        if self.since is not None and path.is_file() and path.stat().st_mtime_ns < self.since:
            raise MeasurementError(f"{name} is older than {RUN_DECK}, left from an earlier run")
        return path


def window(tones):
    return tones["tstart"], tones["tstop"]


def if_frequency(tones):
    freq = abs(tones["frf"] - tones["flo"])
    if freq == 0:
        raise MeasurementError("frf equals flo, there is no IF tone")
    return freq


def conversion_gain(table, tones):
    t0, t1 = window(tones)
    time = table.time
    if_amp = abs(measure.tone_amplitude(time, table.column("vif"), if_frequency(tones), t0, t1))
    rf_amp = abs(measure.tone_amplitude(time, table.column("vrf"), tones["frf"], t0, t1))
    return if_amp, rf_amp, measure.gain_db(if_amp, rf_amp)


def bench_conversion(folder):
    tones = read_tones(folder / "tones.txt")
    t0, t1 = window(tones)
    table = read_table(folder / "conversion.txt")
    time = table.time
    if_amp, rf_amp, gain = conversion_gain(table, tones)

    # common modes over the window
    drift = settle.window_drift(
        time, table.column("vcm_if"), t0, t1, 1.0 / if_frequency(tones)
    )
    load_error = measure.time_average(
        time, table.column("vcm_load") - table.column("vref"), t0, t1
    )

    # RF at the pins, ahead of the port networks
    pin_amp = abs(measure.tone_amplitude(time, table.column("vpin"), tones["frf"], t0, t1))
    return [
        ("if_amp_mv", if_amp * 1e3),
        ("rf_amp_mv", rf_amp * 1e3),
        ("gain_db", gain),
        ("if_cm_drift_mv", drift * 1e3),
        ("load_cm_error_mv", load_error * 1e3),
        ("bleed_gate_v", measure.time_average(time, table.column("vbleed"), t0, t1)),
        ("pin_amp_mv", pin_amp * 1e3),
        ("gain_pins_db", measure.gain_db(if_amp, pin_amp)),
    ]


def bench_compression(folder):
    tones = read_tones(folder / "tones.txt")
    small = read_table(folder / "small.txt")
    large = read_table(folder / "large.txt")

    gain_small = conversion_gain(small, tones)[2]
    gain_large = conversion_gain(large, tones)[2]
    return [
        ("gain_small_db", gain_small),
        ("gain_large_db", gain_large),
        ("compression_db", measure.compression_db(gain_small, gain_large)),
    ]


# quad devices as (drain, source, gate, partner gate) columns
QUAD_DEVICES = [
    ("vqd_p", "vqs_p", "vgq_p", "vgq_n"),
    ("vqd_n", "vqs_p", "vgq_n", "vgq_p"),
    ("vqd_n", "vqs_n", "vgq_p", "vgq_n"),
    ("vqd_p", "vqs_n", "vgq_n", "vgq_p"),
]


def quad_terminal_peak(table, t0, t1):
    """Largest drain-gate, gate-source or drain-source voltage of any quad device over [t0, t1]."""
    column = table.column
    peaks = []
    for drain, source, gate, _ in QUAD_DEVICES:
        for high, low in ((drain, gate), (gate, source), (drain, source)):
            difference = column(high) - column(low)
            peaks.append(measure.window_max(table.time, difference, t0, t1))
            peaks.append(-measure.window_min(table.time, difference, t0, t1))
    return max(peaks)


def bench_headroom(folder):
    tones = read_tones(folder / "tones.txt")
    t0, t1 = window(tones)
    table = read_table(folder / "headroom.txt")
    time = table.time
    column = table.column

    def least(values):
        return measure.window_min(time, values, t0, t1)

    # A device's vds counts only while it conducts: the one that is off may sit
    # near zero with no harm.
    quad_vds_min = min(
        measure.conducting_min(
            time, column(drain) - column(source), column(gate), column(partner), t0, t1
        )
        for drain, source, gate, partner in QUAD_DEVICES
    )
    gate_peak = max(
        measure.window_max(time, column("vgq_p"), t0, t1),
        measure.window_max(time, column("vgq_n"), t0, t1),
    )

    # rf pair and tail
    pair_vds = [
        column("vqs_p") - column("vps_p"),
        column("vqs_n") - column("vps_n"),
    ]

    return [
        ("quad_gate_peak_v", gate_peak),
        ("quad_vds_min_v", quad_vds_min),
        ("pair_vds_min_v", min(least(vds) for vds in pair_vds)),
        ("tail_vds_min_v", least(column("vtail"))),
    ]


def bench_offset(folder):
    tones = read_tones(folder / "tones.txt")
    t0, t1 = window(tones)
    table = read_table(folder / "offset.txt")
    return [("offset_mv", measure.time_average(table.time, table.column("vif"), t0, t1) * 1e3)]


def bench_isolation(folder):
    tones = read_tones(folder / "tones.txt")
    t0, t1 = window(tones)
    table = read_table(folder / "isolation.txt")
    rsrc = tones["rsrc"]
    available = measure.available_power(tones["vlo"], rsrc)

    def delivered(freq):
        amplitudes = [
            measure.tone_amplitude(table.time, table.column(side), freq, t0, t1)
            for side in ("vrs_p", "vrs_n")
        ]
        return measure.tone_power(amplitudes, rsrc)

    p_lo = delivered(tones["flo"])
    p_lo2 = delivered(2.0 * tones["flo"])
    return [
        ("lo_rf_isolation_db", measure.isolation_db(available, p_lo)),
        ("lo2_rf_isolation_db", measure.isolation_db(available, p_lo2)),
        ("p_lo_dbm", measure.power_dbm(p_lo)),
        ("p_lo2_dbm", measure.power_dbm(p_lo2)),
    ]


def bench_power(folder):
    tones = read_tones(folder / "tones.txt")
    t0, t1 = window(tones)
    table = read_table(folder / "power.txt")
    supply = table.column("vsup") * table.column("idd")
    return [("power_mw", measure.time_average(table.time, supply, t0, t1) * 1e3)]


def bench_pd_current(folder):
    tones = read_tones(folder / "tones.txt")
    t0, t1 = window(tones)
    measure.whole_periods(tones["flo"], t0, t1)
    table = read_table(folder / "pd_current.txt")
    supply = measure.time_average(table.time, table.column("idd"), t0, t1)
    return [
        ("pd_current_ua", supply * 1e6),
        ("quad_pd_peak_v", quad_terminal_peak(table, t0, t1)),
        ("lo_gate_level_pd_v", measure.time_average(
            table.time, 0.5 * (table.column("vgq_p") + table.column("vgq_n")), t0, t1)),
    ]


# start-up and wake-up: final state over the last 0.5 us of the run
SETTLE_BAND = 5e-3
FINAL_SPAN = 0.5e-6

# The supply current settles to a share of its final value, and each signal
# must move by less than a fifth of its band over the final span.
SUPPLY_SETTLE_SHARE = 0.03
FLATNESS_SHARE = 0.2

# A latched loop puts the load common mode hundreds of mV from its reference,
# and a bias block that never started leaves the supply current near zero.
# The core is simulated extracted, so no device current inside it can be
# probed: the supply current at rest stands in for the tail. At rest the loop
# error reads 1.5 to 4.6 mV and the supply 5.7 to 6.9 mA over the corners at
# 100 uA. The tail, the sinks and so most of the supply scale with iref, so
# the expected supply does as well (8.0 mA at ff_cold with 120 uA).
LOAD_CM_TOLERANCE = 30e-3
SUPPLY_A = 6.3e-3
SUPPLY_IREF_A = 100e-6
SUPPLY_TOLERANCE = 0.25

# Before the pd edge the mixer must be off, below 1% of its running supply.
OFF_SHARE = 0.01

# With the LO on the load common mode carries about 20 mV of LO ripple, so the
# wake-up reads it averaged over 10 ns, whole IF, LO and RF periods.
WAKEUP_AVERAGE = 10e-9

# watched signals as (column, band); the band is in volts, but the supply's
# is a share of its final value
STARTUP_WATCH = (("vcm_load", SETTLE_BAND),)
WAKEUP_WATCH = (("vcm_load", SETTLE_BAND), ("vcm_if", SETTLE_BAND), ("isupply", SUPPLY_SETTLE_SHARE))


def expected_supply(settings):
    """Supply current at rest for the reference current that the deck printed."""
    iref = settings.get("iref_dc")
    if iref is None:
        raise MeasurementError("the deck printed no iref_dc")
    if not 0 < iref < 1e-3:
        raise MeasurementError(f"iref_dc of {iref:.6g} A is not a reference current")
    return SUPPLY_A * iref / SUPPLY_IREF_A


def band_of(column, band, final):
    """The settling band of a watched signal in its own unit."""
    return band * abs(final) if column == "isupply" else band


def final_state(table, end, watch, average=None, span=FINAL_SPAN):
    """Final value of each watched signal over the last span of a run ending at end.

    Returns {column: (time, values, final)}; raises MeasurementError when the
    run ends early or a signal still moves over the span.
    """
    time = table.time
    if abs(time[-1] - end) > 1e-3 * end:
        raise MeasurementError(f"run ends at {time[-1]:.6g} s, not at {end:.6g} s")
    signals = {}
    for column, band in watch:
        signal_time, values = time, table.column(column)
        if average is not None:
            signal_time, values = settle.centred_average(time, values, average)
        final_to = signal_time[-1]
        final_from = final_to - span
        final = measure.time_average(signal_time, values, final_from, final_to)
        spread = measure.window_max(signal_time, values, final_from, final_to) - measure.window_min(
            signal_time, values, final_from, final_to
        )
        if spread > FLATNESS_SHARE * band_of(column, band, final):
            moved = f"{spread * 1e3:.3g} mA" if column == "isupply" else f"{spread * 1e3:.3g} mV"
            raise MeasurementError(f"{column} still moves by {moved} over the last {span * 1e6:.3g} us")
        signals[column] = (signal_time, values, final)
    return signals


def settled_state(table, end, supply, watch, average=None):
    """Settle time of the watched signals and their final values.

    Returns (settle time, {column: final}, loop reference); raises
    MeasurementError when the run ends early, never settles, still moves at its
    end, or settles to a wrong state.
    """
    signals = final_state(table, end, watch, average)

    # A signal that leaves its band inside the final span moves by more than its
    # flatness there, so final_state has refused it already.
    settled = []
    for column, band in watch:
        signal_time, values, final = signals[column]
        settled.append(settle.settle_time(signal_time, values, final, band_of(column, band, final)))
    finals = {column: signals[column][2] for column, _ in watch}

    # right state
    time = table.time
    final_ref = measure.time_average(time, table.column("vref"), end - FINAL_SPAN, end)
    if "isupply" not in finals:
        finals["isupply"] = measure.time_average(time, table.column("isupply"), end - FINAL_SPAN, end)
    final_supply = finals["isupply"]
    if abs(finals["vcm_load"] - final_ref) > LOAD_CM_TOLERANCE:
        raise MeasurementError(
            f"settled to a wrong state: load common mode {finals['vcm_load']:.4g} V against "
            f"its reference {final_ref:.4g} V"
        )
    if abs(final_supply / supply - 1.0) > SUPPLY_TOLERANCE:
        raise MeasurementError(
            f"settled to a wrong state: supply current {final_supply * 1e3:.4g} mA "
            f"against {supply * 1e3:.3g} mA"
        )
    return max(settled), finals, final_ref


def bench_startup(folder):
    ramp = read_tones(folder / "ramp.txt")
    table = read_table(folder / "startup.txt")
    end = ramp["tend"]
    if not 0 < ramp["tramp"] < end - FINAL_SPAN:
        raise MeasurementError(
            f"ramp of {ramp['tramp']:.3g} s leaves no final span in a {end:.3g} s run"
        )

    supply = expected_supply(ramp)
    settled, finals, final_ref = settled_state(table, end, supply, STARTUP_WATCH)
    return [
        ("settle_us", settled * 1e6),
        ("load_cm_v", finals["vcm_load"]),
        ("load_cm_rest_error_mv", (finals["vcm_load"] - final_ref) * 1e3),
        ("supply_ma", finals["isupply"] * 1e3),
    ]


def bench_wakeup(folder, average=None):
    edge = read_tones(folder / "edge.txt")
    table = read_table(folder / "wakeup.txt")
    held_table = read_table(folder / "held.txt")
    end = edge["tend"]
    if not (0 < edge["tpd"] and 0 < edge["tfall"] and edge["tpd"] + edge["tfall"] < end - FINAL_SPAN):
        raise MeasurementError(
            f"pd edge at {edge['tpd']:.3g} s of {edge['tfall']:.3g} s leaves no final span "
            f"in a {end:.3g} s run"
        )

    # off before the edge
    time = table.time
    if edge["tpd"] <= time[0]:
        raise MeasurementError(f"no samples before the pd edge at {edge['tpd']:.6g} s")
    supply = expected_supply(edge)
    off_supply = measure.time_average(time, table.column("isupply"), time[0], edge["tpd"])
    if off_supply > OFF_SHARE * supply:
        raise MeasurementError(
            f"not off before the pd edge: supply current {off_supply * 1e6:.4g} uA"
        )

    settled, finals, final_ref = settled_state(table, end, supply, WAKEUP_WATCH, average)

    # the same state as the run with pd held low
    held_end = edge["theld"]
    if not FINAL_SPAN < held_end:
        raise MeasurementError(f"the held run of {held_end:.3g} s leaves no final span")
    held = final_state(held_table, held_end, WAKEUP_WATCH, average)
    for column, band in WAKEUP_WATCH:
        difference = finals[column] - held[column][2]
        if abs(difference) > band_of(column, band, held[column][2]):
            raise MeasurementError(
                f"settled to a wrong state: {column} {finals[column]:.5g} against "
                f"{held[column][2]:.5g} with pd held low"
            )
    return [
        ("wakeup_us", (settled - edge["tpd"]) * 1e6),
        ("load_cm_v", finals["vcm_load"]),
        ("if_cm_v", finals["vcm_if"]),
        ("load_cm_rest_error_mv", (finals["vcm_load"] - final_ref) * 1e3),
        ("supply_ma", finals["isupply"] * 1e3),
        ("off_supply_ua", off_supply * 1e6),
        ("held_if_cm_error_mv", (finals["vcm_if"] - held["vcm_if"][2]) * 1e3),
    ]


def bench_wakeup_lo(folder):
    """Wake-up with the LO on, and the highest quad gate voltage from the pd edge on."""
    figures = bench_wakeup(folder, WAKEUP_AVERAGE)
    edge = read_tones(folder / "edge.txt")
    table = read_table(folder / "wakeup.txt")
    peak = max(
        measure.window_max(table.time, table.column(gate), edge["tpd"], edge["tend"])
        for gate in ("vgq_p", "vgq_n")
    )
    return figures + [("quad_gate_peak_v", peak)]


def opened_loop(folder, prefix, margin_name):
    voltage = loop.read_sweep(folder / "voltage.txt", ["vx_re", "vx_im", "vy_re", "vy_im"])
    current = loop.read_sweep(folder / "current.txt", ["ix_re", "ix_im", "iy_re", "iy_im"])
    gain = loop.double_injection(*loop.injection_ratios(voltage, current))
    result = loop.loop_figures(voltage.time, gain)

    figures = [
        (f"{prefix}_loop_gain_db", result["gain_db"]),
        (f"{prefix}_feedback_sign", result["sign"]),
    ]
    # A loop that never crosses unity has no margin. The sign and gain are
    # still printed, and the margin row fails on its missing figure.
    if result["margin_deg"] is None:
        print(
            f"note: {prefix} loop gain does not cross unity between "
            f"{voltage.time[0]:.3g} and {voltage.time[-1]:.3g} Hz, no phase margin"
        )
    else:
        figures += [
            (margin_name, result["margin_deg"]),
            (f"{prefix}_ugf_mhz", result["unity_hz"] / 1e6),
        ]
    return figures


def bench_cmfb_loop(folder):
    return opened_loop(folder, "cmfb", "cmfb_phase_margin_deg")


def bench_bias_loop(folder):
    return opened_loop(folder, "bias", "phase_margin_deg")


BENCHES = {
    "conversion": bench_conversion,
    "compression": bench_compression,
    "headroom": bench_headroom,
    "offset": bench_offset,
    "isolation": bench_isolation,
    "power": bench_power,
    "cmfb_loop": bench_cmfb_loop,
    "bias_loop": bench_bias_loop,
    "startup": bench_startup,
    "pd_current": bench_pd_current,
    "wakeup": bench_wakeup,
    "wakeup_lo": bench_wakeup_lo,
}


def measure_bench(bench, folder, need_deck=False):
    """Figures of one bench as (name, value) pairs; raises MeasurementError."""
    if bench not in BENCHES:
        raise MeasurementError(
            f"unknown bench '{bench}' (one of {', '.join(BENCHES)})"
        )
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: run folder not found")

    figures = BENCHES[bench](RunFolder(folder, need_deck))
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return [(name, float(value)) for name, value in figures]


class ArgumentParser(argparse.ArgumentParser):
    # argparse would exit with status 2 and a usage block.
    def error(self, message):
        raise MeasurementError(message)


def main(argv=None):
    parser = ArgumentParser(prog="python3 -m datrix.post")
    parser.add_argument("bench", help=", ".join(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")

    try:
        args = parser.parse_args(argv)
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("no run folder: set SIGNOFF_DIR or pass --dir")

        # under signoff the deck is always there, so a run without it is refused
        figures = measure_bench(args.bench, folder, need_deck=not args.dir)
    except MeasurementError as exc:
        print(f"datrix.post: error: {exc}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
