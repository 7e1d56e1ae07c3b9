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


# each pair with one side heavier, in both orders: the pair, its heavy and light totals in fF
UNBALANCED = [
    ("rfg_p_heavy.spice", "rfg", 13.0, 10.0),
    ("rfg_n_heavy.spice", "rfg", 13.0, 10.0),
    ("rfd_p_heavy.spice", "rfd", 26.5, 24.0),
    ("rfd_n_heavy.spice", "rfd", 26.5, 24.0),
    ("log_p_heavy.spice", "log", 12.0, 10.0),
    ("log_n_heavy.spice", "log", 12.0, 10.0),
    ("out_p_heavy.spice", "out", 16.0, 15.0),
    ("out_n_heavy.spice", "out", 16.0, 15.0),
]


@pytest.mark.parametrize("case, pair, heavy, light", UNBALANCED)
def test_mismatch_either_side(case, pair, heavy, light):
    status, figures, stderr = run(case)
    assert status == 0, stderr
    assert figures[f"{pair}_wiring_ff"] == pytest.approx(heavy)
    assert figures[f"{pair}_wiring_mismatch_pct"] == pytest.approx(
        100 * (heavy - light) / ((heavy + light) / 2), rel=1e-4
    )
    for other in {"rfg", "rfd", "log", "out"} - {pair}:
        assert figures[f"{other}_wiring_mismatch_pct"] == pytest.approx(0.0)


def test_every_pair_is_unbalanced_both_ways():
    cases = {path.name for path in CASES.glob("*_heavy.spice")}
    assert cases == {case for case, *_ in UNBALANCED}
    assert {pair for _, pair, *_ in UNBALANCED} == {"rfg", "rfd", "log", "out"}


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
