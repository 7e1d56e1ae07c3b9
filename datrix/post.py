import argparse
import math
import os
import sys
from pathlib import Path

from datrix import measure
from datrix.waveform import MeasurementError, read_table, read_tones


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
    if_amp, rf_amp, gain = conversion_gain(read_table(folder / "conversion.txt"), tones)
    return [
        ("if_amp_mv", if_amp * 1e3),
        ("rf_amp_mv", rf_amp * 1e3),
        ("gain_db", gain),
    ]


def bench_compression(folder):
    tones = read_tones(folder / "tones.txt")
    t0, t1 = window(tones)
    small = read_table(folder / "small.txt")
    large = read_table(folder / "large.txt")

    gain_small = conversion_gain(small, tones)[2]
    gain_large = conversion_gain(large, tones)[2]
    quad_min = min(
        measure.window_min(large.time, large.column("iq_p"), t0, t1),
        measure.window_min(large.time, large.column("iq_n"), t0, t1),
    )
    return [
        ("gain_small_db", gain_small),
        ("gain_large_db", gain_large),
        ("compression_db", measure.compression_db(gain_small, gain_large)),
        ("quad_min_ma", quad_min * 1e3),
    ]


def bench_headroom(folder):
    tones = read_tones(folder / "tones.txt")
    t0, t1 = window(tones)
    table = read_table(folder / "headroom.txt")
    time = table.time
    column = table.column

    def least(values):
        return measure.window_min(time, values, t0, t1)

    # quad devices as (drain, source, gate, partner gate)
    # A device's vds counts only while it conducts: the one that is off may sit
    # near zero with no harm.
    quad_devices = [
        ("vqd_p", "vqs_p", "vgq_p", "vgq_n"),
        ("vqd_n", "vqs_p", "vgq_n", "vgq_p"),
        ("vqd_n", "vqs_n", "vgq_p", "vgq_n"),
        ("vqd_p", "vqs_n", "vgq_n", "vgq_p"),
    ]
    quad_vds_min = min(
        measure.conducting_min(
            time, column(drain) - column(source), column(gate), column(partner), t0, t1
        )
        for drain, source, gate, partner in quad_devices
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

    # quad currents
    iq_p = column("iq_p")
    iq_n = column("iq_n")

    return [
        ("quad_gate_peak_v", gate_peak),
        ("quad_vds_min_v", quad_vds_min),
        ("pair_vds_min_v", min(least(vds) for vds in pair_vds)),
        ("tail_vds_min_v", least(column("vtail"))),
        ("quad_dc_p_ma", measure.time_average(time, iq_p, t0, t1) * 1e3),
        ("quad_dc_n_ma", measure.time_average(time, iq_n, t0, t1) * 1e3),
        ("quad_min_ma", min(least(iq_p), least(iq_n)) * 1e3),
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


BENCHES = {
    "conversion": bench_conversion,
    "compression": bench_compression,
    "headroom": bench_headroom,
    "offset": bench_offset,
    "isolation": bench_isolation,
    "power": bench_power,
}


def measure_bench(bench, folder):
    """Figures of one bench as (name, value) pairs; raises MeasurementError."""
    if bench not in BENCHES:
        raise MeasurementError(
            f"unknown bench '{bench}' (one of {', '.join(BENCHES)})"
        )
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: run folder not found")

    figures = BENCHES[bench](folder)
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
        figures = measure_bench(args.bench, folder)
    except MeasurementError as exc:
        print(f"datrix.post: error: {exc}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
