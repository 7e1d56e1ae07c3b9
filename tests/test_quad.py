import numpy as np
import pytest

from datrix import quad
from datrix.waveform import MeasurementError, Table, Tones

FLAT = """\
* core, extracted
.subckt core vdd vss rfg_p rfg_n log_p log_n out_p out_n vtail vbleed
X0 rfd_n rfg_n xgm_s_n vss sg13_lv_nmos w=5u l=0.13u
X1 rfd_n log_n out_p vss sg13_lv_nmos w=4u l=0.13u
X2 out_n log_p rfd_n vss sg13_lv_nmos w=4u l=0.13u
X3 rfd_p log_p out_p vss sg13_lv_nmos w=4u l=0.13u
X4 out_n log_n rfd_p vss sg13_lv_nmos w=4u l=0.13u
X5 xbleed_s_p vbleed rfd_p vdd sg13_lv_pmos w=10u l=0.2u
.ends core
"""

SCHEMATIC = """\
.subckt quad s_p s_n lo_p lo_n out_p out_n vss
xm1 out_p lo_p s_p vss sg13_lv_nmos w=32u l=0.13u ng=8
xm2 out_n lo_n s_p vss sg13_lv_nmos w=32u l=0.13u ng=8
xm3 out_n lo_p s_n vss sg13_lv_nmos w=32u l=0.13u ng=8
xm4 out_p lo_n s_n vss sg13_lv_nmos w=32u l=0.13u ng=8
.ends quad
"""


def test_flat_core_quad_fingers_by_side():
    devices = quad.quad_devices(FLAT)
    assert devices["n"] == [
        "@n.xdut.xopen.xcore.x1.nsg13_lv_nmos[ids]",
        "@n.xdut.xopen.xcore.x2.nsg13_lv_nmos[ids]",
    ]
    assert devices["p"] == [
        "@n.xdut.xopen.xcore.x3.nsg13_lv_nmos[ids]",
        "@n.xdut.xopen.xcore.x4.nsg13_lv_nmos[ids]",
    ]


def test_schematic_quad_devices_by_side():
    devices = quad.quad_devices(SCHEMATIC)
    path = "@n.xdut.xopen.xcore.xquad"
    assert devices["p"] == [f"{path}.xm1.nsg13_lv_nmos[ids]", f"{path}.xm2.nsg13_lv_nmos[ids]"]
    assert devices["n"] == [f"{path}.xm3.nsg13_lv_nmos[ids]", f"{path}.xm4.nsg13_lv_nmos[ids]"]


def test_a_side_without_a_device_on_one_gate_fails():
    broken = FLAT.replace("X4 out_n log_n rfd_p", "X4 out_n log_p rfd_p")
    with pytest.raises(MeasurementError, match="p on log_n"):
        quad.quad_devices(broken)


def test_netlist_without_a_quad_fails():
    with pytest.raises(MeasurementError, match="neither"):
        quad.quad_devices(".subckt other a b\nr1 a b 1k\n.ends other\n")


def test_quad_deck_sums_each_side():
    devices = quad.quad_devices(FLAT)
    deck = quad.quad_deck("h.spice", "n.spice", devices)
    assert f"let iquad_p = {devices['p'][0]} + {devices['p'][1]}" in deck
    assert ".param prf_dbm=-12" in deck


def currents(first, second):
    time = np.linspace(0.0, 50e-9, 5001)
    ripple = 0.5e-3 * np.sin(2 * np.pi * 100e6 * time)
    data = np.column_stack([time, first + ripple, second + ripple])
    return Table("quad.txt", ["time", "iquad_p", "iquad_n"], data)


TONES = Tones("tones.txt", {"frf": 5.1e9, "flo": 5.0e9, "tstart": 30e-9, "tstop": 50e-9})


@pytest.mark.parametrize("first, second", [(0.7e-3, 0.8e-3), (0.8e-3, 0.7e-3)])
def test_quad_figures_take_the_weaker_side(first, second):
    figures = dict(quad.quad_figures(currents(first, second), TONES))
    assert figures["quad_dc_ma"] == pytest.approx(0.7, abs=1e-3)
    assert figures["quad_min_ma"] == pytest.approx(0.2, abs=1e-3)


def test_quad_figures_need_both_sides():
    table = Table("quad.txt", ["time", "iquad_p"], np.zeros((10, 2)))
    with pytest.raises(MeasurementError, match="iquad_n"):
        quad.quad_figures(table, TONES)


def test_main_fails_without_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert quad.main() == 1
    assert "not set" in capsys.readouterr().err
