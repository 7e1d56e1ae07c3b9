"""Gain, noise and power over the iref and LO ranges, into doc/datasheet_sensitivity.rst."""

import csv
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("signoff/datrix.toml")
OUTPUT = Path("doc/datasheet_sensitivity.rst")
RUNS = Path("build/sensitivity")

IREF = ("80e-6", "100e-6", "120e-6")
LO_DBM = ("-1", "0", "1")

# (figure, row, bench, corner, fixed settings, unit)
FIGURES = [
    ("Conversion gain, 5.1 GHz", "gain", "conversion", "tt", ["frf=5.1e9"], "dB"),
    ("Conversion gain, 5.1 GHz", "gain", "conversion", "ss_hot", ["frf=5.1e9"], "dB"),
    ("SSB noise figure (estimate)", "nf", "noise", "tt", [], "dB"),
    ("SSB noise figure (estimate)", "nf", "noise", "ss_hot", [], "dB"),
    ("Power", "power", "power", "tt", [], "mW"),
    ("Power", "power", "power", "ff_cold", ["vdd=1.26"], "mW"),
]


def parse_where(text):
    """'tt frf=5.1e9 iref_dc=8e-05' as the corner and a dict of floats."""
    corner, *settings = text.split()
    values = {}
    for setting in settings:
        name, _, value = setting.partition("=")
        if not value:
            raise ValueError(f"unreadable setting '{setting}' in '{text}'")
        values[name] = float(value)
    return corner, values


def read_values(path, row):
    """Values of one row from a values.csv, as (corner, settings, value)."""
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no values, the run failed")
    found = []
    with path.open(newline="") as handle:
        for line in csv.DictReader(handle):
            if line["row"] != row:
                continue
            corner, settings = parse_where(line["where"])
            found.append((corner, settings, float(line["value"])))
    if not found:
        raise ValueError(f"{path}: no values of row {row}")
    return found


def sweep_name(bench, corner, swept):
    return f"{bench}_{corner}_{swept}"


# signoff sim exits 1 when a row is missed as well as when a run fails; a row
# with no value says that one of its runs failed
NOT_MEASURED = "not measured"

WORKERS = 6


class RunFailed(Exception):
    """A signoff sim run that failed, or left no values of its own."""


def statuses(table):
    """The status cell of each row of a table.md, which signoff writes beside values.csv."""
    rows = [line for line in table.read_text().splitlines()[2:] if line.strip()]
    return [[cell.strip() for cell in row.strip().strip("|").split("|")][-1] for row in rows]


def check_run(name, done, table, log):
    """Raise RunFailed unless the run gave a value for every row; a missed row is no failure."""
    where = f"{name}: signoff sim"
    if done.returncode not in (0, 1):
        raise RunFailed(f"{where} exited with status {done.returncode}, see {log}")
    if not table.is_file():
        raise RunFailed(f"{where} wrote no {table} (status {done.returncode}), see {log}")
    found = statuses(table)
    failed = [word for word in found if word.startswith(NOT_MEASURED)]
    if failed or not found:
        raise RunFailed(f"{where}: {len(failed)} of {len(found)} rows not measured, a run failed, see {log}")
    missed = [word for word in found if word.startswith("missed") and not word.endswith("(stretch)")]
    if done.returncode == 1 and not missed:
        raise RunFailed(f"{where} exited with status 1 and missed no row, see {log}")


def simulate(name, bench, corner, settings):
    """One signoff sim into build/sensitivity/NAME; the path of its values.csv. Raises RunFailed."""
    out = RUNS / name
    values = out / "spec" / "values.csv"
    table = out / "spec" / "table.md"
    # files left by an earlier run would otherwise be read as this run's
    for path in (values, table):
        path.unlink(missing_ok=True)
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "-j", "1", "--out", str(out)]
    for setting in settings:
        command += ["--at", setting]
    done = subprocess.run(command, capture_output=True, text=True)
    log = RUNS / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    check_run(name, done, table, log)
    if not values.is_file():
        raise RunFailed(f"{name}: signoff sim wrote no {values}, see {log}")
    return values


def run(bench, corner, fixed, swept, values):
    return simulate(sweep_name(bench, corner, swept), bench, corner, fixed + [f"{swept}={','.join(values)}"])


def pick(found, name, value):
    """The value of the run whose setting name equals value."""
    for _, settings, number in found:
        if abs(settings.get(name, float("nan")) - float(value)) <= 1e-9 * abs(float(value)) + 1e-12:
            return number
    raise ValueError(f"no run with {name}={value}")


def sweeps():
    jobs = []
    for _, row, bench, corner, fixed, _ in FIGURES:
        jobs.append((row, bench, corner, fixed, "iref_dc", IREF))
        # the noise estimate holds the quad in one state, so the LO level does not enter it
        if bench != "noise":
            jobs.append((row, bench, corner, fixed, "lo_dbm", LO_DBM))
    return jobs


def cell(number):
    return f"{number:.2f}"


def highest_power():
    """The power bench at the highest-power corner and supply alone, which the datasheet reads."""
    return simulate("power_high", "power", "ff_cold", ["vdd=1.26"])


def run_all(jobs):
    """Every sweep and the highest-power run; the first failed run stops the rest."""
    failed = threading.Event()

    def guarded(function, *args):
        # runs already going finish, and none starts after a failure
        if failed.is_set():
            raise RunFailed("not started, as an earlier run failed")
        try:
            return function(*args)
        except RunFailed:
            failed.set()
            raise

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(guarded, highest_power)]
        futures += [pool.submit(guarded, run, *job[1:]) for job in jobs]
        return [future.result() for future in futures][1:]


def main():
    RUNS.mkdir(parents=True, exist_ok=True)
    jobs = sweeps()
    try:
        paths = run_all(jobs)
        results = {}
        for (row, bench, corner, _, swept, values), path in zip(jobs, paths):
            try:
                found = read_values(path, row)
                results[(bench, corner, swept)] = [pick(found, swept, value) for value in values]
            except (OSError, ValueError) as exc:
                raise RunFailed(f"{bench} at {corner}, {swept}: {exc}") from None
    except RunFailed as exc:
        print(f"sensitivity: error: {exc}", file=sys.stderr)
        print(f"sensitivity: stopped, {OUTPUT} left as it was", file=sys.stderr)
        return 1

    lines = [
        ".. generated by scripts/sensitivity.py (make sensitivity) from signoff sim runs of",
        "   signoff/datrix.toml, core extracted, other blocks from their schematics",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Corner",
        "     - Unit",
        "     - iref 80 uA",
        "     - iref 100 uA",
        "     - iref 120 uA",
        "     - LO -1 dBm",
        "     - LO 0 dBm",
        "     - LO +1 dBm",
    ]
    for title, _, bench, corner, fixed, unit in FIGURES:
        where = corner + "".join(f", {setting.replace('=', ' ')} V" for setting in fixed if setting.startswith("vdd"))
        cells = [cell(v) for v in results[(bench, corner, "iref_dc")]]
        if bench == "noise":
            cells += ["not run"] * 3
        else:
            cells += [cell(v) for v in results[(bench, corner, "lo_dbm")]]
        lines += [f"   * - {title}", f"     - {where}", f"     - {unit}"]
        lines += [f"     - {text}" for text in cells]
    OUTPUT.write_text("\n".join(lines) + "\n")

    print(f"{len(jobs)} sweeps read, {OUTPUT} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
