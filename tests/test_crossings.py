import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "crossings.py"

SPEC = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

CONFIG = """\
include = "signoff/datrix.toml"
name = "mixer-crossings"

[[corner]]
name = "ss_cold_lowres"

[[corner]]
name = "ff_hot_highres"
"""

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n" + "|---" * 8 + "|\n"


def row(about, corner, status, value="9.5"):
    return f"| {about} | at least 6 | {value} | dB | {corner} | {value} | {value} | {status} |"


class FakeSignoff:
    """Stands in for subprocess.run of signoff sim: writes the bench's table.md where signoff would."""

    def __init__(self, status=None, rows=None, write=None):
        self.calls = []
        self.status = status or (lambda bench, corner: 0)
        self.rows = rows or (lambda bench, corner: [row(f"{bench} figure", corner, "met on the schematic")])
        self.write = write or (lambda bench, corner: True)

    def __call__(self, command, capture_output=True, text=True):
        assert command[:3] == ["signoff", "sim", str(crossings.CONFIG)]
        bench, corner = command[3], command[command.index("--corner") + 1]
        table = Path(f"build/signoff/mixer-crossings.sim.{bench}/spec/table.md")
        # the script must have removed the table of an earlier run
        assert not table.exists(), table
        self.calls.append((bench, corner))
        if self.write(bench, corner):
            table.parent.mkdir(parents=True, exist_ok=True)
            table.write_text(HEADER + "\n".join(self.rows(bench, corner)) + "\n")
        return subprocess.CompletedProcess(command, self.status(bench, corner), "Not a sign-off.\n", "")


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "crossings").mkdir()
    (tmp_path / "crossings" / "datrix.toml").write_text(CONFIG)
    (tmp_path / "doc").mkdir()
    # every bench at every corner, unless a test sets its own
    monkeypatch.setattr(crossings, "ONLY_AT", {})
    return tmp_path


def use(monkeypatch, fake):
    monkeypatch.setattr(crossings.subprocess, "run", fake)
    return fake


def written_rows():
    lines = crossings.OUTPUT.read_text().splitlines()
    return lines[lines.index("|---|---|---|---|---|---|---|---|") + 1 :]


def test_every_bench_at_every_corner_in_order(project, monkeypatch, capsys):
    fake = use(monkeypatch, FakeSignoff())

    assert crossings.main() == 0, capsys.readouterr().err

    assert sorted(fake.calls) == sorted((bench, corner) for bench in crossings.BENCHES for corner in ["ss_cold_lowres", "ff_hot_highres"])
    rows = written_rows()
    assert len(rows) == 2 * len(crossings.BENCHES)
    assert rows[0] == row("conversion figure", "ss_cold_lowres", "met on the schematic")
    assert rows[-1] == row(f"{crossings.BENCHES[-1]} figure", "ff_hot_highres", "met on the schematic")


def test_a_missed_row_is_written_and_counted(project, monkeypatch, capsys):
    # a missed binding row makes signoff sim exit 1 after good runs; the table is still written
    def rows(bench, corner):
        status = "missed on the schematic" if (bench, corner) == ("headroom", "ff_hot_highres") else "met on the schematic"
        return [row("quad gate peak", corner, status), row("tail vds", corner, "missed on the schematic (stretch)")]

    use(monkeypatch, FakeSignoff(status=lambda bench, corner: int((bench, corner) == ("headroom", "ff_hot_highres")), rows=rows))

    assert crossings.main() == 1

    assert row("quad gate peak", "ff_hot_highres", "missed on the schematic") in written_rows()
    assert "1 rows missed" in capsys.readouterr().out


def test_typical_only_rows_are_left_out(project, monkeypatch, capsys):
    def rows(bench, corner):
        return [row("gain, typical corner", corner, "met on the schematic"), row("gain", corner, "met on the schematic")]

    use(monkeypatch, FakeSignoff(rows=rows))

    assert crossings.main() == 0

    assert not any("typical corner" in line for line in written_rows())
    assert len(written_rows()) == 2 * len(crossings.BENCHES)


FAILED_BENCH = ("noise", "ss_cold_lowres")


def only(value, default):
    return lambda bench, corner: value if (bench, corner) == FAILED_BENCH else default


@pytest.mark.parametrize(
    "fake, message",
    [
        (
            FakeSignoff(
                status=only(1, 0),
                rows=only([row("nf", "ss_cold_lowres", "not measured")], [row("figure", "x", "met on the schematic")]),
            ),
            "1 of 1 rows not measured",
        ),
        (FakeSignoff(status=only(2, 0), write=only(False, True)), "exited with status 2"),
        (FakeSignoff(status=only(0, 0), write=only(False, True)), "wrote no"),
        (FakeSignoff(status=only(1, 0)), "missed no row"),
    ],
    ids=["not_measured", "signoff_error", "no_table", "exit_1_all_met"],
)
def test_a_failed_run_stops_the_script(project, monkeypatch, capsys, fake, message):
    use(monkeypatch, fake)
    crossings.OUTPUT.write_text("recorded\n")

    assert crossings.main() == 1

    errors = capsys.readouterr().err
    assert "crossings: error: noise at ss_cold_lowres:" in errors
    assert message in errors
    # stopped at the first corner, and the recorded table is kept
    assert all(corner == "ss_cold_lowres" for _, corner in fake.calls)
    assert crossings.OUTPUT.read_text() == "recorded\n"


def test_a_table_left_by_an_earlier_run_is_refused(project, monkeypatch, capsys):
    # a run that writes no table, beside the table of a run an hour ago
    fake = use(monkeypatch, FakeSignoff(write=only(False, True)))
    table = crossings.table_path(FAILED_BENCH[0])
    table.parent.mkdir(parents=True)
    table.write_text(HEADER + row("nf", "ss_cold_lowres", "met on the schematic") + "\n")

    assert crossings.main() == 1

    assert "noise at ss_cold_lowres: signoff sim wrote no" in capsys.readouterr().err
    assert FAILED_BENCH in fake.calls


@pytest.mark.parametrize("age_s, refused", [(0.5, False), (3600, True)])
def test_a_table_older_than_its_run_is_refused(project, monkeypatch, capsys, age_s, refused):
    # signoff leaves a table dated before the run began, as a table that was not rewritten would be
    class Backdated(FakeSignoff):
        def __call__(self, command, capture_output=True, text=True):
            done = super().__call__(command, capture_output, text)
            bench, corner = command[3], command[command.index("--corner") + 1]
            if (bench, corner) == FAILED_BENCH:
                table = crossings.table_path(bench)
                stamp = table.stat().st_mtime_ns - int(age_s * 1e9)
                os.utime(table, ns=(stamp, stamp))
            return done

    use(monkeypatch, Backdated())

    assert crossings.main() == (1 if refused else 0)

    if refused:
        assert "is older than the run" in capsys.readouterr().err


def test_the_table_is_named_after_the_configuration(project):
    assert crossings.table_path("noise") == Path("build/signoff/mixer-crossings.sim.noise/spec/table.md")


def test_a_bench_of_some_crossings_runs_there_alone(project, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "ONLY_AT", {"gate_peak": ("ff_hot_highres",)})
    fake = use(monkeypatch, FakeSignoff())

    assert crossings.main() == 0, capsys.readouterr().err

    assert [corner for bench, corner in fake.calls if bench == "gate_peak"] == ["ff_hot_highres"]
    assert len(fake.calls) == 2 * len(crossings.BENCHES) - 1
