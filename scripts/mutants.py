"""A mutation run of the measurement code: each mutant a single-line change, each tried by pytest."""

# A mutant must replace a text that occurs exactly once in its file. One that
# can't be applied, or whose run crashes or times out, counts as not run and
# fails the run; survivors stay in the list.

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from queue import Queue

ROOT = Path(__file__).resolve().parents[1]

# what the copy leaves out: history, build products and caches
IGNORED = (".git", "build", "__pycache__", ".pytest_cache", "*.pyc")

TIMEOUT_S = 900
PYTEST = [sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", "tests"]


@dataclass(frozen=True)
class Mutant:
    path: str
    old: str
    new: str
    kind: str


def m(path, old, new, kind):
    return Mutant(path, old, new, kind)


NG, NOISE, MODEL, MEAS = "datrix/ngspice.py", "datrix/noise.py", "datrix/model.py", "datrix/measure.py"
LIN, POST, QUAD, LOOP = "datrix/linearity.py", "datrix/post.py", "datrix/quad.py", "datrix/loop.py"
CROSS, SENS, SHEET, RECORDS = "scripts/crossings.py", "scripts/sensitivity.py", "scripts/datasheet.py", "scripts/model_records.py"

MUTANTS = [
    # the simulator's run: stale files and failures
    m(NG, "(folder / written).unlink(missing_ok=True)", "(folder / written).exists()", "deleted unlink"),
    m(NG, "if Path(written).name != written:", "if False:", "dropped error check"),
    m(NG, "if done.returncode != 0 or errors:", "if done.returncode != 0:", "dropped error check"),
    m(NG, "if done.returncode != 0 or errors:", "if errors:", "dropped error check"),
    m(NG, 'r"|timestep too small"', 'r"|never printed"', "dropped error check"),
    m(NG, 'r"|singular matrix"', 'r"|never printed"', "dropped error check"),
    m(NG, 'r"|no convergence"', 'r"|never printed"', "dropped error check"),
    m(NG, 'r"|simulation\\(s\\) aborted"', 'r"|never printed"', "dropped error check"),
    m(NG, 'r"^\\s*(?:error|fatal)\\b(?!\\s*=)"', 'r"^\\s*(?:fatal)\\b(?!\\s*=)"', "dropped error check"),
    m(NG, 'r"|iteration limit reached"', 'r"|never printed"', "dropped error check"),
    m(NG, "    re.I,", "    0,", "dropped error check"),
    # the row's parameters
    m(NG, 'text = os.environ.get(f"SIGNOFF_{name.upper()}")', "text = None", "row parameter ignored"),
    m(NG, 'f".param {name}={parameter(name, value):.12g}"', 'f".param {name}={value:.12g}"', "row parameter ignored"),
    m(NG, "if len(found) != 1:", "if len(found) < 1:", "dropped error check"),
    m(NOISE, 'iref=ngspice.parameter("iref_dc", IREF),', "iref=IREF,", "row parameter ignored"),
    m(NOISE, 'frf=ngspice.parameter("frf", FRF),', "frf=FRF,", "row parameter ignored"),
    m(MODEL, 'return frf, frf - FIF, ngspice.parameter("iref_dc", IREF)', "return frf, frf - FIF, IREF", "row parameter ignored"),
    m(MODEL, 'frf = ngspice.parameter("frf", FRF)', "frf = FRF", "row parameter ignored"),
    m(MODEL, "iref = settings()[2]", "iref = IREF", "row parameter ignored"),
    m(MODEL, "frf = settings()[0]", "frf = FRF", "row parameter ignored"),
    m(MODEL, "text.extend(ngspice.row_parameters())", "text.extend([])", "row parameter ignored"),
    m(NG, "*row_parameters(),", "*[],", "row parameter ignored"),
    # the noise estimate
    m(NOISE, "return 4.0 * BOLTZMANN * (celsius + 273.15) * resistance", "return 2.0 * BOLTZMANN * (celsius + 273.15) * resistance", "factor 2"),
    m(NOISE, "minus_hold=-LO_HOLD_V,", "minus_hold=LO_HOLD_V,", "sign flip"),
    m(NOISE, "T0_CELSIUS = 16.85", "T0_CELSIUS = 26.85", "changed constant"),
    m(NOISE, "SWITCHING_DB = 20.0 * math.log10(math.pi / 2.0)", "SWITCHING_DB = 10.0 * math.log10(math.pi / 2.0)", "factor 2"),
    m(NOISE, "nf_one_state = noise_figure_db(densities[1], densities[0])", "nf_one_state = noise_figure_db(densities[0], densities[1])", "swapped inputs"),
    m(NOISE, "return values[\"density\"] ** 2 / thermal_density(resistance, celsius)", "return values[\"density\"] / thermal_density(resistance, celsius)", "dropped square"),
    # the model fit
    m(MODEL, '("gain_error_db", abs(gain_small - transistor_gain)),', '("gain_error_db", gain_small - transistor_gain),', "removed abs"),
    m(MODEL, '("gain_error_db", abs(gain_small - transistor_gain)),', '("gain_error_db", abs(gain_large - transistor_gain)),', "swapped inputs"),
    m(MODEL, '"cload": max(load["bload"], 0.0) / (2 * math.pi * FIF),', '"cload": max(load["bload"], 0.0) / (math.pi * FIF),', "factor 2"),
    m(MODEL, '"rload": 1 / load["gload"],', '"rload": 1 / load["gload_crossing"],', "swapped inputs"),
    m(MODEL, '"gcross": load["gload_crossing"] - load["gload"],', '"gcross": load["gload"] - load["gload_crossing"],', "sign flip"),
    m(MODEL, '"vocm": values["vif_dc"] * (IF_LOAD + rout) / IF_LOAD,', '"vocm": values["vif_dc"],', "dropped factor"),
    m(MODEL, '"riref": values["viref"] / iref,', '"riref": values["viref"] / IREF,', "row parameter ignored"),
    m(MODEL, '"fpole": rf_pole(sweep["gm_low"], gm_rf, frf),', '"fpole": rf_pole(sweep["gm_low"], gm_rf, FRF),', "row parameter ignored"),
    m(MODEL, 'rin_rf, cin_rf = port_network(values["grf"], values["brf"], frf, "RF")', 'rin_rf, cin_rf = port_network(values["grf"], values["brf"], FRF, "RF")', "row parameter ignored"),
    m(MODEL, '"kin_lo": values["klo"],', '"kin_lo": values["krf"],', "swapped inputs"),
    m(MODEL, '"idd": values["idd"],', '"idd": 2 * values["idd"],', "factor 2"),
    m(MODEL, 'parameters["vos"] = transistor_offset / parameters.pop("follow_dc")', 'parameters["vos"] = transistor_offset * parameters.pop("follow_dc")', "swapped operation"),
    m(MODEL, "return gain, slope * gain", "return gain, slope", "dropped factor"),
    m(MODEL, "return freq / math.sqrt((gm_low / gm_rf) ** 2 - 1)", "return freq / ((gm_low / gm_rf) ** 2 - 1)", "dropped square root"),
    m(MODEL, "RISE_TOLERANCE = 0.2", "RISE_TOLERANCE = 0.5", "changed constant"),
    m(MODEL, "SWITCH_OVERSHOOT = 1.05", "SWITCH_OVERSHOOT = 1.5", "changed constant"),
    m(MODEL, "SWITCH_LAST = 0.9", "SWITCH_LAST = 0.5", "changed constant"),
    m(MODEL, "row, col = np.unravel_index(int(np.argmin(errors)), errors.shape)", "row, col = np.unravel_index(int(np.argmax(errors)), errors.shape)", "swapped min and max"),
    m(MODEL, 'points = [(sweep[f"vd_{index}"], sweep[f"gm_{index}"]) for index in range(len(SWITCH_POINTS))]', 'points = [(sweep[f"vd_{index}"], sweep[f"gm_{index}"]) for index in range(len(SWITCH_POINTS) - 1)]', "off-by-one window"),
    m(MODEL, "expected = 10 ** ((LARGE_DBM - SMALL_DBM) / 20)", "expected = 10 ** ((LARGE_DBM - SMALL_DBM) / 10)", "factor 2"),
    m(MODEL, "FIF = 100e6", "FIF = 50e6", "changed constant"),
    m(MODEL, '"vsw": width,', '"vsw": sharpness,', "swapped inputs"),
    # tone and window measurements
    m(MEAS, "EDGE_SLACK = 1e-9", "EDGE_SLACK = 1e-6", "changed constant"),
    m(MEAS, "PERIOD_TOLERANCE = 1e-6", "PERIOD_TOLERANCE = 1e-3", "changed constant"),
    m(MEAS, "STEPS_PER_PERIOD = 8", "STEPS_PER_PERIOD = 4", "changed constant"),
    m(MEAS, "return float(np.min(window_samples(time, values, t0, t1)[1]))", "return float(np.max(window_samples(time, values, t0, t1)[1]))", "swapped min and max"),
    m(MEAS, 'first = max(np.searchsorted(time, t0, side="right") - 1, 0)', 'first = max(np.searchsorted(time, t0, side="right"), 0)', "off-by-one window"),
    m(MEAS, 'last = min(np.searchsorted(time, t1, side="left"), len(time) - 1)', 'last = min(np.searchsorted(time, t1, side="left") - 1, len(time) - 1)', "off-by-one window"),
    m(MEAS, "return 20.0 * math.log10(out_amplitude / in_amplitude)", "return 10.0 * math.log10(out_amplitude / in_amplitude)", "factor 2"),
    m(MEAS, "return gain_small - gain_large", "return gain_large - gain_small", "sign flip"),
    m(MEAS, "/ (2.0 * resistance)", "/ resistance", "factor 2"),
    m(MEAS, "conducting = window_drive > 0", "conducting = window_drive < 0", "sign flip"),
    # linearity
    m(LIN, "SLOPE_TOLERANCE = 0.1", "SLOPE_TOLERANCE = 0.2", "changed constant"),
    m(LIN, "return mean, max(im3)", "return mean, min(im3)", "swapped min and max"),
    m(LIN, "return input_dbm + (fund_dbm - im3_dbm) / 2", "return input_dbm + (fund_dbm - im3_dbm) / 3", "changed constant"),
    # post-processing of the deck benches
    m(POST, "if self.since is not None and path.is_file() and path.stat().st_mtime_ns < self.since:", "if False:", "deleted stale check"),
    m(POST, "gate_peak = max(", "gate_peak = min(", "swapped min and max"),
    m(POST, 'freq = abs(tones["frf"] - tones["flo"])', 'freq = tones["frf"] - tones["flo"]', "removed abs"),
    m(POST, 'p_lo = delivered(tones["flo"])', 'p_lo = delivered(2.0 * tones["flo"])', "factor 2"),
    # power-down and wake-up
    m(POST, "for high, low in ((drain, gate), (gate, source), (drain, source)):", "for high, low in ((drain, gate), (drain, source)):", "dropped terminal pair"),
    m(POST, "peaks.append(-measure.window_min(table.time, difference, t0, t1))", "pass", "dropped polarity"),
    m(POST, "return max(peaks)", "return min(peaks)", "swapped min and max"),
    m(POST, 'WAKEUP_WATCH = (("vcm_load", SETTLE_BAND), ("vcm_if", SETTLE_BAND), ("isupply", SUPPLY_SETTLE_SHARE))', 'WAKEUP_WATCH = (("vcm_load", SETTLE_BAND),)', "dropped watched signal"),
    m(POST, "SUPPLY_SETTLE_SHARE = 0.03", "SUPPLY_SETTLE_SHARE = 0.06", "changed constant"),
    m(POST, "LOAD_CM_TOLERANCE = 30e-3", "LOAD_CM_TOLERANCE = 50e-3", "changed constant"),
    m(POST, "OFF_SHARE = 0.01", "OFF_SHARE = 0.02", "changed constant"),
    m(POST, "return band * abs(final) if column == \"isupply\" else band", "return band", "dropped relative band"),
    m(POST, "return max(settled), finals, final_ref", "return min(settled), finals, final_ref", "swapped min and max"),
    m(POST, "if abs(difference) > band_of(column, band, held[column][2]):", "if difference > band_of(column, band, held[column][2]):", "removed abs"),
    m(POST, "if abs(finals[\"vcm_load\"] - final_ref) > LOAD_CM_TOLERANCE:", "if finals[\"vcm_load\"] - final_ref > LOAD_CM_TOLERANCE:", "removed abs"),
    m(POST, "if spread > FLATNESS_SHARE * band_of(column, band, final):", "if spread > band_of(column, band, final):", "changed constant"),
    m(POST, "if not FINAL_SPAN < held_end:", "if False:", "dropped error check"),
    m(POST, 'measure.window_max(table.time, table.column(gate), edge["tpd"], edge["tend"])', 'measure.window_max(table.time, table.column(gate), 0.0, edge["tend"])', "off-by-one window"),
    m(POST, "figures = bench_wakeup(folder, WAKEUP_AVERAGE)", "figures = bench_wakeup(folder)", "dropped average"),
    m(QUAD, '("quad_dc_ma", min(', '("quad_dc_ma", max(', "swapped min and max"),
    m(LOOP, "unity, phase = min(crossings, key=lambda crossing: 180.0 + crossing[1])", "unity, phase = max(crossings, key=lambda crossing: 180.0 + crossing[1])", "swapped min and max"),
    m(LOOP, "return 1 if first.real > 0 else -1", "return 1 if first.real < 0 else -1", "sign flip"),
    # the crossings run
    m(CROSS, "table.unlink(missing_ok=True)", "table.exists()", "deleted unlink"),
    m(CROSS, "if table.stat().st_mtime_ns < started - STALE_SLACK_NS:", "if False:", "deleted stale check"),
    m(CROSS, "if done.returncode not in (0, 1):", "if done.returncode not in (0, 1, 2):", "dropped error check"),
    m(CROSS, "failed = [row for row in rows if status(row).startswith(NOT_MEASURED)]", "failed = []", "dropped error check"),
    m(CROSS, "if done.returncode == 1 and not any(binding_miss(row) for row in rows):", "if False:", "dropped error check"),
    m(CROSS, "return [row for row in rows if not any(mark in row for mark in TYPICAL_ONLY)]", "return rows", "dropped filter"),
    # the sensitivity run
    m(SENS, "        path.unlink(missing_ok=True)", "        path.exists()", "deleted unlink"),
    m(SENS, "    check_run(name, done, table, log)", "    None", "dropped error check"),
    m(SENS, "if done.returncode not in (0, 1):", "if done.returncode not in (0, 1, 2):", "dropped error check"),
    m(SENS, "failed.set()", "None", "dropped error check"),
    m(SENS, "if failed.is_set():", "if False:", "dropped error check"),
    m(SENS, 'if abs(settings.get(name, float("nan")) - float(value)) <= 1e-9 * abs(float(value)) + 1e-12:', 'if settings.get(name, float("nan")) - float(value) <= 1e-9 * abs(float(value)) + 1e-12:', "removed abs"),
    # the datasheet, which takes signoff's word
    m(SHEET, 'statuses[name] = f"{text}, open" if "pending" in item else text', "statuses[name] = text", "dropped status"),
    m(SHEET, '"fail": "missed"', '"fail": "met"', "swapped status"),
    m(SHEET, 'if [about for about, _ in table] != [spec["about"] for spec in config.specs]:', "if False:", "dropped error check"),
    m(SHEET, "return min(values, key=lambda value: value.value)", "return max(values, key=lambda value: value.value)", "swapped min and max"),
    m(SHEET, "if not math.isclose(found, sigma, rel_tol=1e-6):", "if False:", "deleted stale check"),
    m(SHEET, "if not status.endswith(STRETCH):", "if False:", "dropped error check"),
    m(SHEET, "if item is None:", "if False:", "dropped error check"),
    # the model records, which have no tests of their own
    m(RECORDS, "if abs(tones[name] / value - 1) > 1e-6:", "if abs(tones[name] / value - 1) > 1e-2:", "changed constant"),
    m(RECORDS, "if value is not None and abs(value - expected) > REPEAT_DB:", "if value is not None and value - expected > REPEAT_DB:", "removed abs"),
    m(RECORDS, "REPEAT_DB = 0.01", "REPEAT_DB = 0.1", "changed constant"),
]


def copy_project(target):
    shutil.copytree(ROOT, target, ignore=shutil.ignore_patterns(*IGNORED), symlinks=True)


def environment():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(PYTHONDONTWRITEBYTECODE="1", OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    return env


def run_tests(copy):
    """pytest's exit status in the copy, or None on a time-out."""
    try:
        done = subprocess.run(
            PYTEST, cwd=copy, env=environment(), capture_output=True, text=True, timeout=TIMEOUT_S
        )
    except subprocess.TimeoutExpired:
        return None
    return done.returncode


def verdict(status):
    if status == 1:
        return "caught"
    if status == 0:
        return "survived"
    return "not run: " + ("pytest timed out" if status is None else f"pytest exit status {status}")


def try_mutant(number, mutant, copy):
    path = copy / mutant.path
    text = path.read_text()
    if "\n" in mutant.old or "\n" in mutant.new:
        return "not run: not a single-line change"
    if text.count(mutant.old) != 1:
        return f"not run: the text occurs {text.count(mutant.old)} times in {mutant.path}"
    try:
        path.write_text(text.replace(mutant.old, mutant.new))
        return verdict(run_tests(copy))
    finally:
        path.write_text(text)


def label(number, mutant):
    return f"M{number:02d} {mutant.path} ({mutant.kind}): {mutant.old.strip()} -> {mutant.new.strip()}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=1, help="copies tried at once (default 1)")
    parser.add_argument("--only", default="", help="only the mutants whose file or text holds this")
    args = parser.parse_args(argv)

    chosen = [
        (number, mutant)
        for number, mutant in enumerate(MUTANTS, start=1)
        if args.only in mutant.path or args.only in mutant.old
    ]
    if not chosen:
        print(f"mutants: error: no mutant matches '{args.only}'", file=sys.stderr)
        return 2
    jobs = max(1, min(args.jobs, len(chosen)))
    started = time.monotonic()

    with tempfile.TemporaryDirectory(prefix="datrix-mutants-") as scratch:
        copies = Queue()
        for index in range(jobs):
            copy = Path(scratch) / f"copy{index}"
            copy_project(copy)
            copies.put(copy)

        baseline = verdict(run_tests(Path(scratch) / "copy0"))
        if baseline != "survived":
            print(f"mutants: error: the unchanged project does not pass its tests ({baseline})", file=sys.stderr)
            return 2
        print(f"unchanged project: tests pass; {len(chosen)} mutants, {jobs} at a time", flush=True)

        def one(entry):
            number, mutant = entry
            copy = copies.get()
            try:
                result = try_mutant(number, mutant, copy)
            finally:
                copies.put(copy)
            print(f"{result.split(':')[0]:<9} {label(number, mutant)}" + (f" [{result}]" if ":" in result else ""), flush=True)
            return number, mutant, result

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(one, chosen))

    caught = [entry for entry in results if entry[2] == "caught"]
    survived = [entry for entry in results if entry[2] == "survived"]
    broken = [entry for entry in results if entry[2].startswith("not run")]
    minutes = (time.monotonic() - started) / 60
    print("")
    print(f"{len(results)} mutants: {len(caught)} caught, {len(survived)} survived, {len(broken)} not run ({minutes:.1f} min)")
    for number, mutant, _ in survived:
        print(f"survived: {label(number, mutant)}")
    for number, mutant, result in broken:
        print(f"not run: {label(number, mutant)} [{result}]")
    if broken:
        return 2
    return 1 if survived else 0


if __name__ == "__main__":
    sys.exit(main())
