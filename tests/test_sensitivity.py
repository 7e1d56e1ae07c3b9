import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "sensitivity.py"

SPEC = importlib.util.spec_from_file_location("sensitivity", SCRIPT)
sensitivity = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sensitivity)

ROWS = {"conversion": "gain", "noise": "nf", "power": "power"}
UNITS = {"gain": "dB", "nf": "dB", "power": "mW"}
ABOUT = {"gain": "conversion gain", "nf": "SSB noise figure", "power": "supply power"}


def known_value(bench, corner, settings):
    """A figure that tells the run apart: each corner, iref and LO level moves it its own way."""
    base = {"conversion": 9.0, "noise": 14.0, "power": 7.0}[bench] + {"tt": 0.0, "ss_hot": -1.5, "ff_cold": 1.0}[corner]
    return base + 1e4 * (settings.get("iref_dc", 100e-6) - 100e-6) + 0.25 * settings.get("lo_dbm", 0.0)


def where_text(corner, settings):
    return " ".join([corner] + [f"{name}={value:g}" for name, value in sorted(settings.items())])


class FakeSignoff:
    """Stands in for subprocess.run of signoff sim: writes values.csv and table.md into --out."""

    def __init__(self, status=None, table=None, write=None, rows=ROWS):
        self.calls = []
        self.rows = rows
        self.status = status or (lambda name: 0)
        self.table = table or (lambda name, row: "met")
        self.write = write or (lambda name: True)

    def __call__(self, command, capture_output=True, text=True):
        assert command[:3] == ["signoff", "sim", str(sensitivity.CONFIG)]
        bench, corner = command[3], command[command.index("--corner") + 1]
        out = Path(command[command.index("--out") + 1])
        name = out.name
        spec = out / "spec"
        # the script must have removed what an earlier run left
        assert not (spec / "values.csv").exists() and not (spec / "table.md").exists(), name
        self.calls.append(name)

        fixed, swept = {}, ("", [None])
        for index, word in enumerate(command):
            if word == "--at":
                key, _, values = command[index + 1].partition("=")
                numbers = [float(value) for value in values.split(",")]
                if len(numbers) > 1:
                    swept = (key, numbers)
                else:
                    fixed[key] = numbers[0]
        row = self.rows[bench]
        if self.write(name):
            spec.mkdir(parents=True, exist_ok=True)
            lines = ["row,where,value,unit,netlist"]
            for number in swept[1]:
                settings = dict(fixed, **({swept[0]: number} if number is not None else {}))
                value = known_value(bench, corner, settings)
                lines.append(f"{row},{where_text(corner, settings)},{value:.6g},{UNITS[row]},schematic")
            (spec / "values.csv").write_text("\n".join(lines) + "\n")
            (spec / "table.md").write_text(
                "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                + "|---" * 8
                + "|\n"
                + f"| {ABOUT[row]} | at most 8 | 1 | {UNITS[row]} | {corner} | 1 | 1 | {self.table(name, row)} |\n"
            )
        return subprocess.CompletedProcess(command, self.status(name), "row ... \nNot a sign-off.\n", "")


@pytest.fixture
def place(tmp_path, monkeypatch):
    monkeypatch.setattr(sensitivity, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(sensitivity, "OUTPUT", tmp_path / "sensitivity.rst")
    monkeypatch.setattr(sensitivity, "WORKERS", 1)
    return tmp_path


def use(monkeypatch, fake):
    monkeypatch.setattr(sensitivity.subprocess, "run", fake)
    return fake


def table_cells(path):
    """The cells of each figure's row of the written list table, by figure and corner."""
    lines = path.read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.startswith("   * - ")][1:]
    rows = {}
    for start in starts:
        cells = [lines[start][len("   * - "):]] + [line[len("     - "):] for line in lines[start + 1 : start + 9]]
        rows[(cells[0], cells[1])] = cells[2:]
    return rows


def test_every_sweep_into_its_column(place, monkeypatch, capsys):
    # the power at 120 uA misses its row, which makes signoff sim exit 1 after good runs
    def table(name, row):
        return "missed on the schematic" if name.startswith("power_tt_iref") else "met on the schematic"

    fake = use(monkeypatch, FakeSignoff(status=lambda name: 1 if name.startswith("power_tt_iref") else 0, table=table))

    assert sensitivity.main() == 0, capsys.readouterr().err

    assert len(fake.calls) == len(sensitivity.sweeps()) + 1
    cells = table_cells(sensitivity.OUTPUT)
    assert cells[("Conversion gain, 5.1 GHz", "tt")] == ["dB", "8.80", "9.00", "9.20", "8.75", "9.00", "9.25"]
    assert cells[("Conversion gain, 5.1 GHz", "ss_hot")][1:4] == ["7.30", "7.50", "7.70"]
    assert cells[("SSB noise figure (estimate)", "tt")] == ["dB", "13.80", "14.00", "14.20", "not run", "not run", "not run"]
    assert cells[("Power", "ff_cold, vdd 1.26 V")][1:] == ["7.80", "8.00", "8.20", "7.75", "8.00", "8.25"]


@pytest.mark.parametrize(
    "fake, message",
    [
        (FakeSignoff(status=lambda name: 1, table=lambda name, row: "not measured"), "1 of 1 rows not measured"),
        (FakeSignoff(status=lambda name: 2, write=lambda name: False), "exited with status 2"),
        (FakeSignoff(status=lambda name: -15), "exited with status -15"),
        (FakeSignoff(status=lambda name: 0, write=lambda name: False), "wrote no"),
        (FakeSignoff(status=lambda name: 1, table=lambda name, row: "met on the schematic"), "missed no row"),
        (FakeSignoff(status=lambda name: 1, table=lambda name, row: "missed on the schematic (stretch)"), "missed no row"),
    ],
    ids=["not_measured", "signoff_error", "killed", "no_table", "exit_1_all_met", "exit_1_stretch_miss"],
)
def test_a_failed_run_stops_the_script(place, monkeypatch, capsys, fake, message):
    use(monkeypatch, fake)

    assert sensitivity.main() == 1

    errors = capsys.readouterr().err
    assert "sensitivity: error: power_high: signoff sim" in errors
    assert message in errors
    assert str(sensitivity.RUNS / "power_high.log") in errors
    # the first run failed, and no other started
    assert fake.calls == ["power_high"]
    assert not sensitivity.OUTPUT.exists()


def test_a_failure_midway_stops_the_runs_after_it(place, monkeypatch, capsys):
    failing = sensitivity.sweep_name("noise", "tt", "iref_dc")
    fake = use(monkeypatch, FakeSignoff(status=lambda name: 1 if name == failing else 0,
                                        table=lambda name, row: "not measured" if name == failing else "met"))
    sensitivity.OUTPUT.write_text("recorded\n")

    assert sensitivity.main() == 1

    # no run starts after the failure
    assert fake.calls[-1] == failing
    assert f"{failing}: signoff sim" in capsys.readouterr().err
    assert sensitivity.OUTPUT.read_text() == "recorded\n"


def test_files_of_an_earlier_run_are_not_read(place, monkeypatch, capsys):
    # every run folder holds a whole result of an earlier run, and this time one run writes nothing
    stale = sensitivity.sweep_name("conversion", "ss_hot", "lo_dbm")
    for name in [sensitivity.sweep_name(job[1], job[2], job[4]) for job in sensitivity.sweeps()] + ["power_high"]:
        spec = sensitivity.RUNS / name / "spec"
        spec.mkdir(parents=True)
        (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
        (spec / "table.md").write_text("| Row |\n|---|\n| gain | met |\n")
    use(monkeypatch, FakeSignoff(write=lambda name: name != stale))

    assert sensitivity.main() == 1

    assert f"{stale}: signoff sim wrote no" in capsys.readouterr().err
    assert not sensitivity.OUTPUT.exists()


def test_a_run_without_the_row_fails(place, monkeypatch, capsys):
    # the run went well but holds another row's values
    use(monkeypatch, FakeSignoff(rows=dict(ROWS, conversion="nf")))

    assert sensitivity.main() == 1

    assert "no values of row gain" in capsys.readouterr().err
    assert not sensitivity.OUTPUT.exists()
