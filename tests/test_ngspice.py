import os
import re
import stat

import pytest

from datrix import model, ngspice, noise, quad
from datrix.waveform import MeasurementError

STIMULUS_FILE = ngspice.BENCHES / "stimulus.inc"


def fake_ngspice(folder, monkeypatch, body):
    tool = folder / "bin"
    tool.mkdir()
    script = tool / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", str(tool) + os.pathsep + os.environ["PATH"])


# result files


def test_written_files_of_a_conversion_deck():
    deck = model.model_deck("h.spice", "card.lib", -30)

    assert ngspice.written_files(deck) == ["{result}", "tones.txt"]


def test_written_files_of_print_and_append():
    deck = "print a > first.txt\nprint b >> first.txt\n  wrdata second.txt x\nwrite third.raw\n"

    assert ngspice.written_files(deck) == ["first.txt", "second.txt", "third.raw"]


def test_run_removes_every_file_that_the_deck_writes(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    for name in ("check.txt", "tones.txt", "other.txt"):
        (run / name).write_text("x = 1\n")
    fake_ngspice(tmp_path, monkeypatch, "exit 0\n")

    ngspice.run(run, "check", "t\n.control\nprint x > {result}\nprint y > tones.txt\n.endc\n")

    assert sorted(path.name for path in run.iterdir()) == ["check.log", "check.sp", "other.txt"]


def test_run_refuses_a_deck_that_writes_outside_its_folder(tmp_path):
    with pytest.raises(MeasurementError, match="outside its run folder"):
        ngspice.run(tmp_path, "check", "t\n.control\nprint x > ../tones.txt\n.endc\n")
    assert not (tmp_path / "check.sp").exists()


def test_quad_bench_refuses_a_stale_tones_file(tmp_path, monkeypatch):
    # ngspice writes the table but not tones.txt, which a run before left behind
    (tmp_path / "tones.txt").write_text("frf = 5.1e9\nflo = 5.0e9\ntstart = 3e-8\ntstop = 5e-8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt quad s_p s_n lo_p lo_n out_p out_n vss\n"
        "xm1 out_p lo_p s_p vss sg13_lv_nmos w=32u l=0.13u\n"
        "xm2 out_n lo_n s_p vss sg13_lv_nmos w=32u l=0.13u\n"
        "xm3 out_n lo_p s_n vss sg13_lv_nmos w=32u l=0.13u\n"
        "xm4 out_p lo_n s_n vss sg13_lv_nmos w=32u l=0.13u\n"
        ".ends quad\n"
    )
    table = "printf ' time iquad_p iquad_n\\n0 1e-3 1e-3\\n5e-8 1e-3 1e-3\\n' > quad.txt\n"
    fake_ngspice(tmp_path, monkeypatch, table)

    with pytest.raises(MeasurementError, match="tones.txt: file not found"):
        quad.measure_quad(tmp_path, "h.spice", netlist)


# a simulator's failure


# ngspice's own words for a failed run, each with exit status 0; each pattern
# of the check has a message that no other pattern catches
FAILURES = [
    "doAnalyses: TRAN:  Timestep too small; time = 3.1e-08, timestep = 1.25e-20: trouble with node xdut.n1",
    "Error: Transient op failed, timestep too small",
    "Warning: singular matrix:  check nodes xdut.a and xdut.b",
    "singular matrix detected at row 12 and column 12.",
    "Error: ONEequilSolve: No Convergence",
    "TWObiasSolve: No Convergence",
    "doAnalyses: iteration limit reached",
    "tran simulation(s) aborted",
    "Error on line 12 : r1 a b {rx}",
    "ERROR: (internal)  This operation is unsupported",
    "Fatal error: out of memory",
]


def run_with_log(tmp_path, monkeypatch, log, status):
    """A run whose simulator writes the result, prints log and exits with status."""
    folder = tmp_path / "run"
    folder.mkdir()
    body = f"echo 'x = 1' > check.txt\ncat <<'LOG'\n{log}\nLOG\nexit {status}\n"
    fake_ngspice(tmp_path, monkeypatch, body)
    return ngspice.run(folder, "check", "t\n.control\nprint x > {result}\n.endc\n")


@pytest.mark.parametrize("message", FAILURES)
def test_a_failure_with_exit_status_0_is_an_error(tmp_path, monkeypatch, message):
    log = f"Circuit: t\nDoing analysis at TEMP = 27.000000\n{message}\nx = 1"

    with pytest.raises(MeasurementError, match="ngspice failed") as caught:
        run_with_log(tmp_path, monkeypatch, log, 0)
    assert message.strip() in str(caught.value)


def test_a_clean_log_with_exit_status_0_is_read(tmp_path, monkeypatch):
    log = "Circuit: t\nNote: Simulation executed from .control section\nerror_db = 0.1\nterror = 2"

    path = run_with_log(tmp_path, monkeypatch, log, 0)

    assert path.read_text() == "x = 1\n"


def test_a_clean_log_with_a_failing_exit_status_is_an_error(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError, match="exit status 1"):
        run_with_log(tmp_path, monkeypatch, "Circuit: t", 1)


# bench stimulus


def test_stimulus_values_and_suffixes(tmp_path):
    path = tmp_path / "stimulus.inc"
    path.write_text(
        "* comment .param frf=1\n.param frf=5.1e9\n.param flo={frf-100e6} rsrc=50\n"
        ".param iref_dc=100u\n.param big=2meg\n"
    )

    values = ngspice.stimulus("iref_dc", "frf", "rsrc", "big", path=path)

    assert values == (pytest.approx(100e-6, rel=1e-12), 5.1e9, 50.0, 2e6)


@pytest.mark.parametrize(
    "text, message",
    [
        (".param frf=5.1e9\n", "0 .param lines set iref_dc"),
        (".param iref_dc=100u\n.param iref_dc=120u\n", "2 .param lines set iref_dc"),
        (".param iref_dc={iref}\n", "is not a plain number"),
        (".param iref_dc=100uA\n", "is not a plain number"),
    ],
)
def test_stimulus_faults(tmp_path, text, message):
    path = tmp_path / "stimulus.inc"
    path.write_text(text)

    with pytest.raises(MeasurementError, match=message):
        ngspice.stimulus("iref_dc", path=path)


def test_stimulus_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        ngspice.stimulus("frf", path=tmp_path / "absent.inc")


def stimulus_lines():
    """The bench stimulus's own .param values as written, read apart from datrix."""
    found = {}
    for line in STIMULUS_FILE.read_text().splitlines():
        for name, value in re.findall(r"(\w+)=(\S+)", line if line.startswith(".param") else ""):
            found[name] = value
    return found


def test_command_benches_take_frequency_and_reference_from_the_stimulus():
    written = stimulus_lines()
    frf = float(written["frf"])
    assert written["iref_dc"].endswith("u")
    iref = float(written["iref_dc"][:-1]) * 1e-6
    rsrc = float(written["rsrc"])
    offset = re.fullmatch(r"\{frf-(\S+)\}", written["flo"])
    assert offset is not None

    for bench in (noise, model):
        assert bench.FRF == frf
        assert bench.IREF == pytest.approx(iref, rel=1e-12)
        assert bench.RSRC == rsrc
    assert model.FLO == frf - float(offset[1])


@pytest.fixture
def stimulus_row(monkeypatch):
    """No row parameter set: the benches run at the stimulus's values."""
    for name in ngspice.ROW_PARAMETERS:
        monkeypatch.delenv(f"SIGNOFF_{name.upper()}", raising=False)


def deck_iref(deck):
    return float(next(line.split() for line in deck.splitlines() if line.startswith("iref "))[-1])


def noise_sweep(deck):
    return next(line.split() for line in deck.splitlines() if line.startswith("noise "))


def test_noise_deck_runs_at_the_stimulus_frequency_and_reference(stimulus_row):
    deck = noise.one_state_deck("h.spice", "n.spice", "", 1)

    sweep = noise_sweep(deck)
    assert float(sweep[-1]) == float(sweep[-2]) == noise.FRF
    assert deck_iref(deck) == pytest.approx(noise.IREF, rel=1e-12)


def test_model_decks_run_at_the_stimulus_frequency_and_reference(stimulus_row):
    ports = model.ports_deck("h.spice", "n.spice").splitlines()

    sweeps = [line.split() for line in ports if line.startswith("ac ")]
    assert [float(fields[-1]) for fields in sweeps] == [model.FRF, model.FLO]
    assert deck_iref("\n".join(ports)) == pytest.approx(model.IREF, rel=1e-12)


# Two settings of a row, neither the stimulus's, each value set apart from the other.
ROWS = [("5.0e9", "80u", 5.0e9, 80e-6), ("5.15e9", "1.2e-04", 5.15e9, 120e-6)]


@pytest.fixture(params=ROWS, ids=["low", "high"])
def row(request, monkeypatch):
    frf_text, iref_text, frf, iref = request.param
    monkeypatch.setenv("SIGNOFF_FRF", frf_text)
    monkeypatch.setenv("SIGNOFF_IREF_DC", iref_text)
    assert frf != noise.FRF and iref != pytest.approx(noise.IREF)
    return frf, iref


def param_lines(deck):
    """Values of the .param lines of a deck, the last of each name (the one that ngspice keeps)."""
    found = {}
    for line in deck.splitlines():
        for name, value in re.findall(r"(\w+)=(\S+)", line if line.startswith(".param ") else ""):
            found[name] = value
    return found


def test_noise_deck_runs_at_the_row_frequency_and_reference(row):
    frf, iref = row
    deck = noise.one_state_deck("h.spice", "n.spice", "", 1)

    sweep = noise_sweep(deck)
    assert float(sweep[-1]) == float(sweep[-2]) == pytest.approx(frf, rel=1e-12)
    assert deck_iref(deck) == pytest.approx(iref, rel=1e-12)


def test_model_fitting_decks_run_at_the_row_frequency_and_reference(row):
    frf, iref = row
    ports = model.ports_deck("h.spice", "n.spice")
    sweeps = [float(line.split()[-1]) for line in ports.splitlines() if line.startswith("ac ")]
    assert sweeps == [pytest.approx(frf, rel=1e-12), pytest.approx(frf - model.FIF, rel=1e-12)]

    held = model.transconductance_deck("h.spice", "n.spice")
    sweeps = [float(line.split()[-1]) for line in held.splitlines() if line.startswith("ac ")]
    # the IF run first, then every switching point and the hold at the RF
    assert sweeps[0] == pytest.approx(model.FIF, rel=1e-12)
    assert sweeps[1:] == [pytest.approx(frf, rel=1e-12)] * (len(model.SWITCH_POINTS) + 1)

    for deck in (ports, held, model.load_deck("h.spice", "n.spice")):
        assert deck_iref(deck) == pytest.approx(iref, rel=1e-12)


def test_model_conversion_decks_run_at_the_row_frequency_and_reference(row):
    frf, iref = row
    for deck in (model.transistor_deck("h", "n", -12.0), model.model_deck("h", "card.lib", -12.0)):
        values = param_lines(deck)
        assert float(values["frf"]) == pytest.approx(frf, rel=1e-12)
        assert float(values["iref_dc"]) == pytest.approx(iref, rel=1e-12)
        # set after the stimulus, which ngspice would otherwise keep
        lines = deck.splitlines()
        stimulus = lines.index(f'.include "{ngspice.BENCHES / "stimulus.inc"}"')
        assert stimulus < lines.index(f".param frf={values['frf']}")


def test_row_parameters_of_the_stimulus(stimulus_row):
    values = {line.split()[1].split("=")[0]: float(line.split("=")[1]) for line in ngspice.row_parameters()}
    written = stimulus_lines()

    assert values["frf"] == float(written["frf"])
    assert values["iref_dc"] == pytest.approx(float(written["iref_dc"][:-1]) * 1e-6, rel=1e-12)


def test_parameter_from_a_row(monkeypatch):
    monkeypatch.setenv("SIGNOFF_IREF_DC", "1.2e-04")
    assert ngspice.parameter("iref_dc", 100e-6) == pytest.approx(120e-6, rel=1e-12)
    monkeypatch.setenv("SIGNOFF_IREF_DC", "80u")
    assert ngspice.parameter("iref_dc", 100e-6) == pytest.approx(80e-6, rel=1e-12)


def test_parameter_falls_back_to_the_stimulus(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FRF", raising=False)
    assert ngspice.parameter("frf", 5.1e9) == 5.1e9


def test_parameter_garbled(monkeypatch):
    monkeypatch.setenv("SIGNOFF_IREF_DC", "lots")
    with pytest.raises(MeasurementError, match="SIGNOFF_IREF_DC"):
        ngspice.parameter("iref_dc", 100e-6)
