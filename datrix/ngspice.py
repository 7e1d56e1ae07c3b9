import math
import os
import re
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

from datrix.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
TOP_LEVEL = ROOT / "spice" / "datrix.spice"
BENCHES = ROOT / "benches"

STIMULUS = BENCHES / "stimulus.inc"

TIMEOUT_S = 600

SCALE = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.I)


def spice_number(text):
    """A plain SPICE number with an optional scale suffix (100u); None for anything else."""
    match = NUMBER.fullmatch(text)
    if match is None:
        return None
    return float(Decimal(match[1]).scaleb(SCALE.get((match[2] or "").lower(), 0)))


def stimulus(*names, path=STIMULUS):
    """Values of .param lines of the bench stimulus, in the order asked; each must be a plain number."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise MeasurementError(f"{path}: cannot read ({exc})") from None
    given = {}
    for line in lines:
        fields = line.split()
        if fields[:1] != [".param"]:
            continue
        for field in fields[1:]:
            name, equals, value = field.partition("=")
            if equals:
                given.setdefault(name.lower(), []).append(value)
    values = []
    for name in names:
        found = given.get(name.lower(), [])
        if len(found) != 1:
            raise MeasurementError(f"{Path(path).name}: {len(found)} .param lines set {name}, not one")
        value = spice_number(found[0])
        if value is None:
            raise MeasurementError(f"{Path(path).name}: {name}={found[0]} is not a plain number")
        values.append(value)
    return tuple(values)


def parameter(name, stimulus_value):
    """A bench parameter as a row or `signoff sim --at` sets it, else the stimulus value."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        return stimulus_value
    value = spice_number(text.strip())
    if value is None:
        raise MeasurementError(f"SIGNOFF_{name.upper()}={text} is not a plain number")
    return value


def environment(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


# files that a control block writes: wrdata and write name theirs first, print and echo after > or >>
WRITES = re.compile(r"(?im)^[ \t]*(?:(?:wrdata|write)[ \t]+(\S+)|(?:print|echo)\b.*?>>?[ \t]*(\S+)[ \t]*$)")


def written_files(text):
    """Names of the files that a deck writes, in order of first mention."""
    names = [first or second for first, second in WRITES.findall(text)]
    return list(dict.fromkeys(names))


# Lines of an ngspice log that void its results, whatever its exit status:
# ngspice can end with status 0 after any of them.
FAILURE = re.compile(
    r"^\s*(?:error|fatal)\b(?!\s*=)"
    r"|timestep too small"
    r"|singular matrix"
    r"|no convergence"
    r"|iteration limit reached"
    r"|simulation\(s\) aborted",
    re.I,
)


def failures(log_text):
    """The lines of an ngspice log that say that the simulation failed."""
    return [line.strip() for line in log_text.splitlines() if FAILURE.search(line)]


def run(folder, name, text):
    """Run a deck in folder; {result} in its text names the file it writes, whose path is returned."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    result = folder / f"{name}.txt"
    text = text.replace("{result}", result.name)

    # A file left by an earlier run would otherwise be read as this run's.
    for written in [result.name, *written_files(text)]:
        if Path(written).name != written:
            raise MeasurementError(f"{deck.name}: writes {written} outside its run folder")
        (folder / written).unlink(missing_ok=True)

    deck.write_text(text)
    with log.open("w") as output:
        done = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            stdout=output,
            stderr=subprocess.STDOUT,
            timeout=TIMEOUT_S,
        )
    errors = failures(log.read_text(errors="replace"))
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


# parameters that a row or `signoff sim --at` may set on a command bench
ROW_PARAMETERS = ("frf", "iref_dc")


def row_parameters(path=STIMULUS):
    """.param lines, to follow the stimulus, that set the row's RF frequency and iref, else the stimulus's."""
    given = stimulus(*ROW_PARAMETERS, path=path)
    return [
        f".param {name}={parameter(name, value):.12g}" for name, value in zip(ROW_PARAMETERS, given)
    ]


def conversion_stimulus(prf_dbm):
    """The conversion bench's sources and drive at one RF power, and the run settings for .control."""
    return "\n".join(
        [
            f'.include "{BENCHES / "stimulus.inc"}"',
            *row_parameters(),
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
