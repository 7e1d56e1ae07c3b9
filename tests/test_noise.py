import math
import os
import stat

import pytest

from datrix import noise
from datrix.waveform import MeasurementError

BOLTZMANN = 1.380649e-23


def test_thermal_density_of_one_kohm_at_290_k():
    # about 1.6e-17 V^2/Hz, so no absolute tolerance
    assert noise.thermal_density(1000.0, 16.85) == pytest.approx(
        4 * BOLTZMANN * 290.0 * 1000.0, rel=1e-9, abs=0
    )


def test_rppd_ratio_is_one_for_a_thermal_resistor():
    density = math.sqrt(4 * BOLTZMANN * 300.15 * 995.0)
    ratio = noise.rppd_noise_ratio({"rdc": 995.0, "density": density}, 27.0)
    assert ratio == pytest.approx(1.0, rel=1e-9)


def test_rppd_ratio_catches_twice_the_density():
    density = 2 * math.sqrt(4 * BOLTZMANN * 300.15 * 995.0)
    ratio = noise.rppd_noise_ratio({"rdc": 995.0, "density": density}, 27.0)
    assert ratio == pytest.approx(4.0, rel=1e-9)


def test_rppd_ratio_rejects_zero_resistance():
    with pytest.raises(MeasurementError, match="resistance"):
        noise.rppd_noise_ratio({"rdc": 0.0, "density": 1e-9}, 27.0)


def test_noise_figure_of_equal_source_and_circuit_noise():
    assert noise.noise_figure_db(math.sqrt(2.0), 1.0) == pytest.approx(
        10 * math.log10(2.0), abs=1e-9
    )


def test_noise_figure_of_unequal_shares():
    # source 3 parts, circuit 1 part
    assert noise.noise_figure_db(2.0, 1.0) == pytest.approx(
        10 * math.log10(4.0 / 3.0), abs=1e-9
    )


def test_noise_figure_rejects_swapped_densities():
    with pytest.raises(MeasurementError, match="not below"):
        noise.noise_figure_db(1.0, 2.0)


def test_noise_figure_rejects_zero_total():
    with pytest.raises(MeasurementError):
        noise.noise_figure_db(0.0, 0.0)


def test_switching_factor_is_pi_over_two():
    assert noise.SWITCHING_DB == pytest.approx(3.9224, abs=1e-4)


def test_main_fails_without_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main() == 1
    assert "not set" in capsys.readouterr().err


def fake_ngspice(folder, body):
    tool = folder / "bin"
    tool.mkdir()
    script = tool / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(tool)


def run_main(tmp_path, monkeypatch, body, leftovers=None):
    run = tmp_path / "run"
    run.mkdir()
    for name, text in (leftovers or {}).items():
        (run / name).write_text(text)
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, body) + os.pathsep + os.environ["PATH"])
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return noise.main()


def test_main_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, "exit 1\n") == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_main_fails_when_ngspice_reports_an_error(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, "echo 'Error: unknown subckt'\nexit 0\n") == 1
    assert "unknown subckt" in capsys.readouterr().err


def test_main_fails_without_a_result_file(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, "exit 0\n") == 1
    assert "rppd_check.txt" in capsys.readouterr().err


def test_main_fails_on_a_garbled_result(tmp_path, monkeypatch, capsys):
    body = "echo 'rdc = 995' > rppd_check.txt\necho 'density = abc' >> rppd_check.txt\n"
    assert run_main(tmp_path, monkeypatch, body) == 1
    assert "expected 'name = number'" in capsys.readouterr().err


# the bench's own reading, with densities known for each deck

FAKE_RUNS = """\
deck="$2"
out=$(sed -n 's/^print .*> *\\([^ ]*\\) *$/\\1/p' "$deck" | head -n 1)
if grep -q 'rppd thermal noise check' "$deck"; then
    printf 'rdc = 995\\ndensity = {rppd}\\n' > "$out"
elif grep -q 'noisy=1' "$deck"; then
    echo 'density = {noisy}' > "$out"
elif grep -q 'noisy=0' "$deck"; then
    echo 'density = {quiet}' > "$out"
fi
"""


def run_known(tmp_path, monkeypatch, capsys, noisy, quiet):
    rppd = math.sqrt(4 * BOLTZMANN * 300.15 * 995.0)
    body = FAKE_RUNS.format(rppd=f"{rppd:.9e}", noisy=f"{noisy:.9e}", quiet=f"{quiet:.9e}")
    status = run_main(tmp_path, monkeypatch, body)
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return status, figures, output.err


def test_known_densities_through_the_bench(tmp_path, monkeypatch, capsys):
    # source 3 parts of 4 in the total
    status, figures, errors = run_known(tmp_path, monkeypatch, capsys, 20e-9, 10e-9)

    assert status == 0, errors
    assert figures["out_noise_nv"] == pytest.approx(20.0, rel=1e-6)
    assert figures["out_noise_circuit_nv"] == pytest.approx(10.0, rel=1e-6)
    assert figures["nf_one_state_db"] == pytest.approx(10 * math.log10(4 / 3), abs=1e-4)
    assert figures["nf_ssb_db"] == pytest.approx(
        10 * math.log10(4 / 3) + 20 * math.log10(math.pi / 2), abs=1e-4
    )
    assert figures["rppd_noise_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_unequal_densities_other_way_round(tmp_path, monkeypatch, capsys):
    # source 1 part of 10
    status, figures, errors = run_known(tmp_path, monkeypatch, capsys, 10e-9, 3e-9 * math.sqrt(10))

    assert status == 0, errors
    assert figures["out_noise_nv"] == pytest.approx(10.0, rel=1e-6)
    assert figures["nf_one_state_db"] == pytest.approx(10.0, abs=1e-4)


def test_quiet_source_deck_above_the_total_fails(tmp_path, monkeypatch, capsys):
    status, figures, errors = run_known(tmp_path, monkeypatch, capsys, 10e-9, 20e-9)

    assert status == 1
    assert figures == {}
    assert "not below the total" in errors


def test_stale_result_is_removed_before_the_run(tmp_path, monkeypatch, capsys):
    # the quiet-source run writes nothing, so only a leftover file could give it a density
    body = FAKE_RUNS.replace("echo 'density = {quiet}' > \"$out\"", "true")
    body = body.format(rppd="1e-9", noisy="2e-8")
    leftovers = {"one_state_quiet_source.txt": "density = 1e-09\n"}

    assert run_main(tmp_path, monkeypatch, body, leftovers) == 1
    assert "one_state_quiet_source.txt: file not found" in capsys.readouterr().err


# constants of the estimate


def test_source_resistors_at_290_k():
    assert noise.T0_CELSIUS + 273.15 == pytest.approx(290.0, abs=1e-9)
    deck = noise.one_state_deck("header.spice", "cells.spice", "", 1)
    sources = [line.split() for line in deck.splitlines() if line.startswith(("rsp ", "rsn "))]
    assert len(sources) == 2
    for fields in sources:
        assert "temp=16.85" in fields
        assert "noisy=1" in fields


def test_quiet_source_deck():
    deck = noise.one_state_deck("header.spice", "cells.spice", "", 0)
    sources = [line.split() for line in deck.splitlines() if line.startswith(("rsp ", "rsn "))]
    assert len(sources) == 2
    for fields in sources:
        assert "temp=16.85" in fields
        assert "noisy=0" in fields


def test_ssb_estimate_adds_the_switching_factor():
    assert noise.ssb_estimate_db(10.0) == pytest.approx(13.922, abs=1e-3)
    assert noise.ssb_estimate_db(0.0) == pytest.approx(20 * math.log10(math.pi / 2), abs=1e-9)


def held_levels(deck):
    """Offsets of log_p and log_n from vlo set by the E and V sources of the deck."""
    elements = {line.split()[0]: line.split() for line in deck.splitlines() if line[:1] in ("e", "v")}
    levels = {}
    for name, fields in elements.items():
        if name.startswith("e") and fields[3:6] == ["vlo", "0", "1"]:
            out, ref = fields[1], fields[2]
            source = next(f for f in elements.values() if f[0].startswith("v") and f[1] == ref)
            assert source[2] == "0" and source[3] == "dc"
            levels[out] = float(source[4])
    return levels


def test_quad_hold_puts_log_p_above_log_n():
    levels = held_levels(noise.one_state_deck("header.spice", "cells.spice", "", 1))

    assert levels == {"log_p": pytest.approx(0.2), "log_n": pytest.approx(-0.2)}
    assert levels["log_p"] > levels["log_n"]


# the top level


def test_open_top_level_from_the_top_level_file():
    top = noise.open_top_level().splitlines()

    assert top[0].startswith(".subckt datrix_open ")
    assert top[-1] == ".ends datrix_open"
    body = "\n".join(top)
    assert "if_buffer" not in body
    assert "cparasitic" in body
    assert "xcmfb " in body and "xcore " in body and "xbias " in body


def test_deck_instance_matches_the_open_top_level():
    top = noise.open_top_level()
    ports = top.splitlines()[0].split()[2:]
    deck = noise.one_state_deck("header.spice", "cells.spice", top, 1)
    instance = next(line.split() for line in deck.splitlines() if line.startswith("xopen "))

    assert instance[-1] == "datrix_open"
    nodes = dict(zip(ports, instance[1:-1]))
    assert len(instance) - 2 == len(ports)
    # both loops closed, the quad gates held
    assert nodes["vamp"] == nodes["vbleed"]
    assert nodes["vreplica"] == nodes["vtail"]
    assert nodes["log_p"] == "log_p" and nodes["log_n"] == "log_n" and nodes["vlo"] == "vlo"


def test_open_top_level_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        noise.open_top_level(tmp_path / "datrix.spice")


def test_open_top_level_without_the_subcircuit(tmp_path):
    path = tmp_path / "datrix.spice"
    path.write_text(".subckt datrix_open a b\nr1 a b 1k\n")

    with pytest.raises(MeasurementError, match="no single"):
        noise.open_top_level(path)
