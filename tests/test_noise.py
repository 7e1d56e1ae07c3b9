import math
import os
import stat

import pytest

from datrix import noise
from datrix.waveform import MeasurementError

BOLTZMANN = 1.380649e-23


def test_thermal_density_of_one_kohm_at_290_k():
    assert noise.thermal_density(1000.0, 16.85) == pytest.approx(
        4 * BOLTZMANN * 290.0 * 1000.0, rel=1e-9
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


def run_main(tmp_path, monkeypatch, body):
    run = tmp_path / "run"
    run.mkdir()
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
