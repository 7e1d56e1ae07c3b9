import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wiring"
SCRIPT = ROOT / "layout" / "wiring.py"


def run(case):
    done = subprocess.run(
        [sys.executable, str(SCRIPT), str(CASES / case)], capture_output=True, text=True
    )
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done.returncode, figures, done.stderr


def test_balanced_pairs():
    status, figures, _ = run("balanced.spice")
    assert status == 0
    assert figures["rfd_wiring_ff"] == pytest.approx(24.0)
    assert figures["log_wiring_ff"] == pytest.approx(10.0)
    assert figures["out_wiring_ff"] == pytest.approx(15.0)
    for name in ("rfg", "rfd", "log", "out"):
        assert figures[f"{name}_wiring_mismatch_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("case", ["log_p_heavy.spice", "log_n_heavy.spice"])
def test_mismatch_either_side(case):
    status, figures, _ = run(case)
    assert status == 0
    # 12 fF against 10 fF
    assert figures["log_wiring_ff"] == pytest.approx(12.0)
    assert figures["log_wiring_mismatch_pct"] == pytest.approx(100 * 2 / 11, rel=1e-4)
    assert figures["rfd_wiring_mismatch_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize(
    "case, message",
    [
        ("out_p_missing.spice", "out_p"),
        ("garbled.spice", "can't read"),
        ("no_wiring.spice", "no wiring capacitors"),
        ("unterminated.spice", "no complete subcircuit"),
        ("absent.spice", "no such file"),
    ],
)
def test_bad_input_fails(case, message):
    status, figures, stderr = run(case)
    assert status != 0
    assert figures == {}
    assert message in stderr
