import os
import subprocess
import sys
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

FRF = 5.1e9
FLO = 5.0e9
FIF = FRF - FLO
TSTART = 10e-9
TSTOP = 30e-9


def sample_times(seed=0, stop=TSTOP, step_min=1e-12, step_max=5e-12):
    """Random steps from step_min to step_max, with samples at TSTART and stop."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(step_min, step_max, int(stop / step_min) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.union1d(time, [TSTART, stop])


def startup(time):
    """1 at time zero, falling linearly to 0 at TSTART and staying there."""
    return np.clip((TSTART - time) / TSTART, 0.0, None)


def cosine(time, freq, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * freq * time + phase)


def write_table(path, time, **columns):
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    header = " " + " ".join(f"{name:<16}" for name in names).rstrip()
    np.savetxt(path, data, fmt="%.8e", delimiter="  ", header=header, comments="")


def write_tones(folder, **extra):
    values = {"frf": FRF, "flo": FLO, "tstart": TSTART, "tstop": TSTOP, **extra}
    text = "".join(f"{name} = {value:.6e}\n" for name, value in values.items())
    (Path(folder) / "tones.txt").write_text(text)


def run_post(*args, signoff_dir=None):
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(
        [sys.executable, "-m", "datrix.post", *map(str, args)],
        cwd=REPO,
        env=env,
        capture_output=True,
        text=True,
        timeout=60,
    )


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures
