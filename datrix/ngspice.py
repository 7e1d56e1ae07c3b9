import math
import os
import subprocess
import sys
from pathlib import Path

from datrix.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
TOP_LEVEL = ROOT / "spice" / "datrix.spice"
BENCHES = ROOT / "benches"

TIMEOUT_S = 600


def environment(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def run(folder, name, text):
    """Run a deck in folder; {result} in its text names the file it writes, whose path is returned."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    result = folder / f"{name}.txt"
    result.unlink(missing_ok=True)
    deck.write_text(text.replace("{result}", result.name))
    with log.open("w") as output:
        done = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            stdout=output,
            stderr=subprocess.STDOUT,
            timeout=TIMEOUT_S,
        )
    errors = [
        line.strip()
        for line in log.read_text(errors="replace").splitlines()
        if line.lstrip().lower().startswith(("error", "fatal"))
        or "Timestep too small" in line
        or "simulation(s) aborted" in line
    ]
    if done.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {done.returncode}"
        raise MeasurementError(f"{log.name}: ngspice failed ({detail})")
    return result


def subckt_text(name, path=TOP_LEVEL):
    """The text of one subcircuit of a netlist file, .subckt to .ends."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise MeasurementError(f"{path}: cannot read ({exc})") from None
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    ends = [k for k, line in enumerate(lines) if line.split()[:2] == [".ends", name]]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MeasurementError(f"{path}: no single .subckt {name} ... .ends {name}")
    return "\n".join(lines[starts[0] : ends[0] + 1])


def conversion_stimulus(prf_dbm):
    """The conversion bench's sources and drive at one RF power, and the run settings for .control."""
    return "\n".join(
        [
            f'.include "{BENCHES / "stimulus.inc"}"',
            f".param prf_dbm={prf_dbm:g}",
            f'.include "{BENCHES / "drive.inc"}"',
            "",
            ".csparam frf={frf}",
            ".csparam flo={flo}",
            ".csparam tstart={tstart}",
            ".csparam tstop={tstop}",
        ]
    )


def command(program, names, measure):
    """A command bench: measure(environment) gives notes and figures, printed on success."""
    try:
        notes, figures = measure(environment(names))
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
    except (MeasurementError, subprocess.TimeoutExpired, ValueError, OSError) as exc:
        print(f"{program}: error: {exc}", file=sys.stderr)
        return 1

    # notes carry no '=', so that they are not read as figures
    for line in notes:
        print(line)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
