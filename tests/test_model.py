import math
import re
import subprocess

import numpy as np
import pytest

from datrix import model, ngspice
from datrix.waveform import MeasurementError, read_table, read_tones
from tests.signals import write_table


# switching


def test_switching_is_odd_and_half_power_at_the_width():
    assert model.switching(0.25, 0.25, 4.0) == pytest.approx(2 ** -0.25, rel=1e-12)
    assert model.switching(-0.25, 0.25, 4.0) == pytest.approx(-(2 ** -0.25), rel=1e-12)
    assert model.switching(0.0, 0.25, 4.0) == 0.0


def test_switching_saturates_at_one():
    assert model.switching(10.0, 0.1, 6.0) == pytest.approx(1.0, abs=1e-6)
    assert model.switching(-10.0, 0.1, 6.0) == pytest.approx(-1.0, abs=1e-6)


def sweep(width, sharpness, held=0.0136):
    vd = np.array([0.0, 0.01, 0.02, 0.04, 0.06, 0.08, 0.1, 0.13, 0.16, 0.2, 0.3])
    return [(v, held * s) for v, s in zip(vd, model.switching(vd, width, sharpness))], held


@pytest.mark.parametrize("width, sharpness", [(0.24, 6.0), (0.12, 3.0)])
def test_switching_fit_recovers_a_known_curve(width, sharpness):
    points, held = sweep(width, sharpness)
    fitted = model.switching_fit(points, held)
    assert fitted[0] == pytest.approx(width, rel=0.01)
    assert fitted[1] == pytest.approx(sharpness, abs=0.1)


def test_switching_fit_rejects_a_curve_that_never_switches():
    points, held = sweep(0.24, 6.0)
    with pytest.raises(MeasurementError, match="does not rise"):
        model.switching_fit(points[:5], held)


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)])
def test_switching_fit_overshoot_on_both_sides(share, fails):
    # one point above the held state by a share of the allowed overshoot
    points, held = sweep(0.24, 6.0)
    vd, value = points[5]
    points[5] = (vd, held * (1 + share * (model.SWITCH_OVERSHOOT - 1)))
    if fails:
        with pytest.raises(MeasurementError, match="does not rise"):
            model.switching_fit(points, held)
    else:
        model.switching_fit(points, held)


@pytest.mark.parametrize("share, fails", [(1.01, False), (0.99, True)])
def test_switching_fit_last_point_on_both_sides(share, fails):
    # a curve that ends at a share of the least allowed last ratio
    points, held = sweep(0.24, 6.0)
    points = [(vd, value * share * model.SWITCH_LAST / (points[-1][1] / held)) for vd, value in points]
    if fails:
        with pytest.raises(MeasurementError, match="does not rise"):
            model.switching_fit(points, held)
    else:
        model.switching_fit(points, held)


def test_switching_fit_refuses_a_sweep_well_above_the_held_state():
    # the check's purpose: a sweep that rises 30% above the held state is no switching curve
    points, held = sweep(0.24, 6.0)
    points[5] = (points[5][0], 1.3 * held)
    with pytest.raises(MeasurementError, match="does not rise"):
        model.switching_fit(points, held)


def test_switching_fit_rejects_unordered_points():
    points, held = sweep(0.24, 6.0)
    with pytest.raises(MeasurementError, match="rising"):
        model.switching_fit(points[::-1], held)


# roll-off and ports


def test_rf_pole_at_the_half_power_point():
    assert model.rf_pole(2.0, 2.0 / math.sqrt(2.0), 5.1e9) == pytest.approx(5.1e9, rel=1e-12)


def test_rf_pole_from_a_known_roll_off():
    ratio = 1 / abs(1 + 1j * 5.1e9 / 12e9)
    assert model.rf_pole(15e-3, 15e-3 * ratio, 5.1e9) == pytest.approx(12e9, rel=1e-9)


@pytest.mark.parametrize("gm_low, gm_rf", [(10e-3, 12e-3), (12e-3, 12e-3), (0.0, 1e-3)])
def test_rf_pole_rejects_a_rise_or_zero(gm_low, gm_rf):
    with pytest.raises(MeasurementError):
        model.rf_pole(gm_low, gm_rf, 5.1e9)


def test_port_network_of_50_ohm_and_100_ff():
    freq = 5.1e9
    resistance, capacitance = model.port_network(0.02, 2 * math.pi * freq * 100e-15, freq, "RF")
    assert resistance == pytest.approx(50.0, rel=1e-12)
    # approx's default absolute tolerance of 1e-12 would hide any error in femtofarads
    assert capacitance == pytest.approx(100e-15, rel=1e-12, abs=0)


def test_port_network_rejects_an_inductive_or_open_port():
    with pytest.raises(MeasurementError, match="inductive"):
        model.port_network(0.02, -1e-3, 5e9, "LO")
    with pytest.raises(MeasurementError, match="conductance"):
        model.port_network(0.0, 1e-3, 5e9, "LO")


# compression


def test_describing_ratio_is_one_for_a_small_tone():
    assert model.describing_ratio(1e-4, 0.2) == pytest.approx(1.0, abs=1e-6)


def test_describing_ratio_of_a_hard_limit():
    # a limiter at vlin gives the fundamental of a square wave of height vlin
    assert model.describing_ratio(200.0, 0.2) == pytest.approx(4 / math.pi * 0.2 / 200.0, rel=1e-2)


@pytest.mark.parametrize("vlin", [0.1, 0.22, 0.6])
def test_linear_range_recovers_a_known_tanh(vlin):
    small, large = 0.014, 0.11
    compression = -20 * math.log10(
        model.describing_ratio(large, vlin) / model.describing_ratio(small, vlin)
    )
    assert model.linear_range(small, large, compression) == pytest.approx(vlin, rel=1e-6)


def test_linear_range_rejects_expansion_and_swapped_amplitudes():
    with pytest.raises(MeasurementError, match="does not compress"):
        model.linear_range(0.014, 0.11, -0.1)
    with pytest.raises(MeasurementError, match="not rising"):
        model.linear_range(0.11, 0.014, 0.3)


# follower


def test_follower_from_two_loads():
    gain, rout = 0.86, 52.0
    heavy = gain * 1e3 / (1e3 + rout)
    light = gain * 2e3 / (2e3 + rout)
    assert model.follower(heavy, light) == pytest.approx((gain, rout), rel=1e-9)


def test_follower_rejects_loads_in_the_wrong_order():
    with pytest.raises(MeasurementError, match="lighter load"):
        model.follower(0.84, 0.82)


# decks


def test_probe_top_brings_out_the_inner_nets():
    text = model.probe_top(
        ".subckt datrix vdd vss if_p\n"
        "xopen vdd vss ifl_p ifl_n log_p log_n vlo datrix_open\n"
        ".ends datrix"
    )
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", "datrix_probe", "vdd", "vss", "if_p", *model.PROBE_PORTS]
    assert lines[-1] == ".ends datrix_probe"


def test_probe_top_needs_every_net():
    with pytest.raises(MeasurementError, match="no net vlo"):
        model.probe_top(".subckt datrix vdd\nxopen ifl_p ifl_n log_p log_n open\n.ends datrix")


def test_transistor_deck_runs_on_the_given_netlist():
    deck = model.transistor_deck("/run/header.spice", "/run/cells.spice")
    assert '.include "/run/header.spice"' in deck
    assert '.include "/run/cells.spice"' in deck
    assert "../spice/datrix.spice" not in deck
    assert f'.include "{model.BENCHES / "stimulus.inc"}"' in deck
    assert ".subckt datrix vdd" in deck and ".subckt datrix_open" in deck
    assert "conversion.txt" not in deck
    lines = deck.splitlines()
    write = next(line for line in lines if line.startswith("wrdata "))
    assert write.startswith("wrdata {result} vif vrf") and write.endswith(" vload")
    assert "let vload = v(xdut.ifl_p) - v(xdut.ifl_n)" in lines
    assert next(line for line in lines if line.startswith("save ")).endswith(
        "v(xdut.ifl_p) v(xdut.ifl_n)"
    )
    assert ".param prf_dbm" not in deck


def power_follows_the_stimulus(deck):
    lines = deck.splitlines()
    stimulus = lines.index(f'.include "{model.BENCHES / "stimulus.inc"}"')
    drive = lines.index(f'.include "{model.BENCHES / "drive.inc"}"')
    return [line for line in lines[stimulus + 1 : drive] if line.startswith(".param prf_dbm")]


def test_transistor_deck_sets_the_power_after_the_stimulus():
    assert power_follows_the_stimulus(model.transistor_deck("h", "n", -12.0)) == [".param prf_dbm=-12"]


def test_transistor_deck_needs_the_top_level_include(tmp_path, monkeypatch):
    (tmp_path / "conversion.sp").write_text("title\n.include other.spice\n.end\n")
    monkeypatch.setattr(model, "BENCHES", tmp_path)
    with pytest.raises(MeasurementError, match="no single"):
        model.transistor_deck("h", "n")


def test_model_deck_sets_the_power_after_the_stimulus():
    assert power_follows_the_stimulus(model.model_deck("h", "card.lib", -12)) == [".param prf_dbm=-12"]


def test_hold_puts_log_p_above_log_n():
    deck = model.transconductance_deck("h", "n")
    assert "vhp hold_p 0 dc 0.2" in deck
    assert "vhn hold_n 0 dc -0.2" in deck


def test_source_amplitude_of_minus_30_dbm():
    # both sides together deliver 1 uW into matched 50 ohm loads
    peak = model.source_amplitude(-30.0)
    assert 2 * (peak / 2) ** 2 / (2 * 50.0) == pytest.approx(1e-6, rel=1e-12)


def test_model_card_lists_every_parameter():
    card = model.model_card({"gm": 0.015, "rload": 520.0})
    assert card == ".model datrix_fit datrix_va gm=0.015 rload=520\n"


def test_main_fails_without_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    assert "not set" in capsys.readouterr().err


# the bench's own reading, with every run's output known

# A synthetic core of known parameters, no two alike, so that a swapped or
# scaled parameter shows. Each fake run answers at the frequencies and iref
# that its deck carries, as ngspice would.
KNOWN = {
    "rin_rf": 46.0,
    "cin_rf": 180e-15,
    "kin_rf": 0.9,
    "rin_lo": 52.0,
    "cin_lo": 110e-15,
    "kin_lo": 0.7,
    "gm": 15e-3,
    "fpole": 9e9,
    "vsw": 0.06,
    "sharp": 4.0,
    "gcross": 0.3e-3,
    "rload": 560.0,
    "cload": 0.4e-12,
    "av": 0.86,
    "rout": 52.0,
    "vocm": 0.41,
    "idd": 6.3e-3,
    "riref": 6.2e3,
    "vlin": 0.3,
    "vos": 3.5e-3,
}
# the switching fit searches a grid, with width steps of 0.58% and sharpness steps of 0.05
FIT_TOLERANCE = {"vsw": 0.006, "sharp": 0.0125}

# gate amplitudes in volts, and the large runs carry 18 dB more source power
GATES = {"transistor": 20e-3, "model": 19e-3}
RISE = 10 ** ((model.LARGE_DBM - model.SMALL_DBM) / 20)

# gains from the gates in dB, the model's either side of the transistors'
TRANSISTOR_GAIN_DB = 9.5
MODEL_GAIN_DB = {"above": 10.1, "below": 8.7}
LOAD_GAIN_DB = 11.0
MODEL_COMPRESSION_DB = 0.4


def core_compression_db():
    small, large = GATES["transistor"], GATES["transistor"] * RISE
    ratio = model.describing_ratio(large, KNOWN["vlin"]) / model.describing_ratio(small, KNOWN["vlin"])
    return -20 * math.log10(ratio)


def follow_gain(load):
    return KNOWN["av"] * load / (load + KNOWN["rout"])


def amplitude(gain_db, gate):
    return gate * 10 ** (gain_db / 20)


def last_param(text, name, default):
    found = re.findall(rf"(?m)^\.param {name}=(\S+)$", text)
    return float(found[-1]) if found else default


def write_conversion_run(folder, path, text, kind, model_gain_db):
    """IF, gate and load waveforms of one conversion run at the deck's power and frequency."""
    large = last_param(text, "prf_dbm", model.SMALL_DBM) == model.LARGE_DBM
    frf = last_param(text, "frf", model.FRF)
    gate = GATES[kind] * (RISE if large else 1.0)
    if kind == "transistor":
        squeeze = core_compression_db() if large else 0.0
        gain = TRANSISTOR_GAIN_DB - squeeze
        offset = KNOWN["vos"] * follow_gain(model.IF_LOAD)
    else:
        gain = model_gain_db - (MODEL_COMPRESSION_DB if large else 0.0)
        offset = OFFSET_MODEL_V
    time = np.linspace(0.0, 50e-9, 25001)
    columns = {
        "vif": offset + amplitude(gain, gate) * np.cos(2 * np.pi * model.FIF * time),
        "vrf": gate * np.cos(2 * np.pi * frf * time),
    }
    if kind == "transistor":
        load = amplitude(LOAD_GAIN_DB - (core_compression_db() if large else 0.0), gate)
        columns["vload"] = load * np.cos(2 * np.pi * model.FIF * time)
    write_table(path, time, **columns)
    (folder / "tones.txt").write_text(
        f"frf = {frf:.9e}\nflo = {frf - model.FIF:.9e}\ntstart = 3.0e-08\ntstop = 5.0e-08\n"
    )


OFFSET_MODEL_V = 2.9e-3


def ac_frequencies(text):
    return [float(line.split()[-1]) for line in text.splitlines() if line.startswith("ac ")]


def deck_reference(text):
    return float(next(line.split() for line in text.splitlines() if line.startswith("iref "))[-1])


def known_values(name, text):
    two_pi = 2 * math.pi
    if name == "ports":
        frf, flo = ac_frequencies(text)
        return {
            "idd": KNOWN["idd"],
            "viref": KNOWN["riref"] * deck_reference(text),
            "vif_dc": KNOWN["vocm"] * model.IF_LOAD / (model.IF_LOAD + KNOWN["rout"]),
            "grf": 1 / KNOWN["rin_rf"],
            "brf": two_pi * frf * KNOWN["cin_rf"],
            "krf": KNOWN["kin_rf"],
            "glo": 1 / KNOWN["rin_lo"],
            "blo": two_pi * flo * KNOWN["cin_lo"],
            "klo": KNOWN["kin_lo"],
        }
    if name == "transconductance":
        frequencies = ac_frequencies(text)
        gm_rf = KNOWN["gm"] / abs(1 + 1j * frequencies[-1] / KNOWN["fpole"])
        # the bench takes gm at the IF as gm near DC
        assert frequencies[0] == model.FIF
        values = {"gm_low": KNOWN["gm"], "gm_hold": gm_rf}
        for index, vd in enumerate(model.SWITCH_POINTS):
            values[f"vd_{index}"] = vd
            values[f"gm_{index}"] = gm_rf * float(model.switching(vd, KNOWN["vsw"], KNOWN["sharp"]))
        return values
    if name == "load":
        return {
            "gload": 1 / KNOWN["rload"],
            "bload": two_pi * ac_frequencies(text)[0] * KNOWN["cload"],
            "gload_crossing": 1 / KNOWN["rload"] + KNOWN["gcross"],
            "follow_heavy": follow_gain(model.IF_LOAD),
            "follow_light": follow_gain(model.IF_LOAD_LIGHT),
        }
    raise AssertionError(f"no known values for run {name}")


def fake_runs(model_gain_db):
    def fake_run(folder, name, text):
        """Writes what each deck would: the power and frequency come from the deck, not from the run's name."""
        result = folder / f"{name}.txt"
        if text.startswith("Datrix conversion gain"):
            write_conversion_run(folder, result, text, "transistor", model_gain_db)
        elif text.startswith("* Datrix model conversion"):
            write_conversion_run(folder, result, text, "model", model_gain_db)
        else:
            values = known_values(name, text)
            result.write_text("".join(f"{key} = {value:.12e}\n" for key, value in values.items()))
        return result

    return fake_run


@pytest.fixture
def known_runs(monkeypatch):
    for name in ngspice.ROW_PARAMETERS:
        monkeypatch.delenv(f"SIGNOFF_{name.upper()}", raising=False)
    monkeypatch.setattr(model.ngspice, "run", fake_runs(MODEL_GAIN_DB["above"]))


@pytest.mark.parametrize(
    "row", [{}, {"SIGNOFF_FRF": "5.0e9", "SIGNOFF_IREF_DC": "80u"}, {"SIGNOFF_FRF": "5.15e9", "SIGNOFF_IREF_DC": "1.2e-4"}],
    ids=["stimulus", "row_low", "row_high"],
)
def test_model_bench_fits_every_parameter_of_a_known_core(tmp_path, known_runs, monkeypatch, row):
    for name, text in row.items():
        monkeypatch.setenv(name, text)

    parameters, core_compression, _ = model.measure_model(tmp_path, "h.spice", "n.spice")

    assert sorted(parameters) == sorted(KNOWN)
    for name, value in KNOWN.items():
        # no absolute tolerance, which would hide an error in a capacitance
        assert parameters[name] == pytest.approx(value, rel=FIT_TOLERANCE.get(name, 1e-6), abs=0), name
    assert core_compression == pytest.approx(core_compression_db(), abs=1e-3)
    card = (tmp_path / "model.lib").read_text()
    assert card.startswith(f".model {model.MODEL_CARD} {model.MODEL_MODULE} ")
    assert all(f" {name}=" in card for name in KNOWN)


@pytest.mark.parametrize("side", ["above", "below"])
def test_model_bench_reads_each_run_from_its_own_table(tmp_path, monkeypatch, side):
    for name in ngspice.ROW_PARAMETERS:
        monkeypatch.delenv(f"SIGNOFF_{name.upper()}", raising=False)
    monkeypatch.setattr(model.ngspice, "run", fake_runs(MODEL_GAIN_DB[side]))

    _, _, figures = model.measure_model(tmp_path, "h.spice", "n.spice")
    figures = dict(figures)

    error = MODEL_GAIN_DB[side] - TRANSISTOR_GAIN_DB
    assert (error > 0) == (side == "above")
    assert figures["transistor_gain_db"] == pytest.approx(TRANSISTOR_GAIN_DB, abs=1e-3)
    assert figures["model_gain_db"] == pytest.approx(MODEL_GAIN_DB[side], abs=1e-3)
    # the size of the error, whichever side the model lies
    assert figures["gain_error_db"] == pytest.approx(abs(error), abs=1e-3)
    assert figures["model_compression_db"] == pytest.approx(MODEL_COMPRESSION_DB, abs=1e-3)
    assert figures["model_offset_mv"] == pytest.approx(OFFSET_MODEL_V * 1e3, abs=1e-3)


def rise_off_by(share):
    """Fake runs whose model gate amplitude rises by the source's rise times 1 + share * the tolerance."""
    fake_run = fake_runs(MODEL_GAIN_DB["above"])

    def run(folder, name, text):
        path = fake_run(folder, name, text)
        large = last_param(text, "prf_dbm", model.SMALL_DBM) == model.LARGE_DBM
        if large and text.startswith("* Datrix model conversion"):
            table = read_table(path)
            columns = {name: table.column(name) for name in table.names[1:]}
            columns["vrf"] = columns["vrf"] * (1 + share * model.RISE_TOLERANCE)
            write_table(path, table.time, **columns)
        return path

    return run


@pytest.mark.parametrize("share", [-0.95, 0.95])
def test_model_bench_takes_a_rise_within_its_tolerance(tmp_path, monkeypatch, share):
    for name in ngspice.ROW_PARAMETERS:
        monkeypatch.delenv(f"SIGNOFF_{name.upper()}", raising=False)
    monkeypatch.setattr(model.ngspice, "run", rise_off_by(share))

    _, _, figures = model.measure_model(tmp_path, "h.spice", "n.spice")

    assert dict(figures)["model_gain_db"] == pytest.approx(MODEL_GAIN_DB["above"], abs=1e-3)


@pytest.mark.parametrize("share", [-1.05, 1.05])
def test_model_bench_refuses_a_rise_beyond_its_tolerance(tmp_path, monkeypatch, share):
    for name in ngspice.ROW_PARAMETERS:
        monkeypatch.delenv(f"SIGNOFF_{name.upper()}", raising=False)
    monkeypatch.setattr(model.ngspice, "run", rise_off_by(share))

    with pytest.raises(MeasurementError, match="model gate amplitude rose"):
        model.measure_model(tmp_path, "h.spice", "n.spice")


def test_model_bench_refuses_a_source_3_db_short(tmp_path, monkeypatch):
    # the check's purpose: a large run that reached its gates 3 dB short of the source's rise
    share = (10 ** (-3 / 20) - 1) / model.RISE_TOLERANCE
    for name in ngspice.ROW_PARAMETERS:
        monkeypatch.delenv(f"SIGNOFF_{name.upper()}", raising=False)
    monkeypatch.setattr(model.ngspice, "run", rise_off_by(share))

    with pytest.raises(MeasurementError, match="model gate amplitude rose"):
        model.measure_model(tmp_path, "h.spice", "n.spice")


def test_model_bench_fits_a_slowly_switching_quad(tmp_path, known_runs, monkeypatch):
    # a quad that reaches nine tenths of its held gm only at the last point of the sweep
    monkeypatch.setitem(KNOWN, "vsw", 0.12)
    monkeypatch.setitem(KNOWN, "sharp", 2.0)
    last, before = (float(model.switching(vd, 0.12, 2.0)) for vd in model.SWITCH_POINTS[-1:-3:-1])
    assert last > model.SWITCH_LAST > before

    parameters, _, _ = model.measure_model(tmp_path, "h.spice", "n.spice")

    assert parameters["vsw"] == pytest.approx(0.12, rel=FIT_TOLERANCE["vsw"], abs=0)
    assert parameters["sharp"] == pytest.approx(2.0, rel=FIT_TOLERANCE["sharp"], abs=0)


def test_model_bench_refuses_a_large_run_that_did_not_rise(tmp_path, monkeypatch):
    # the model's runs lose their power line, so both read as small-signal runs
    fake_run = fake_runs(MODEL_GAIN_DB["above"])

    def flat_run(folder, name, text):
        if text.startswith("* Datrix model conversion"):
            text = re.sub(r"(?m)^\.param prf_dbm=\S+$", "", text)
        return fake_run(folder, name, text)

    for name in ngspice.ROW_PARAMETERS:
        monkeypatch.delenv(f"SIGNOFF_{name.upper()}", raising=False)
    monkeypatch.setattr(model.ngspice, "run", flat_run)
    with pytest.raises(MeasurementError, match="model gate amplitude rose 1 times"):
        model.measure_model(tmp_path, "h.spice", "n.spice")


def test_fitting_decks_tie_pd_low():
    deck = model.ports_deck("h", "n")
    ports = model.probe_top(ngspice.subckt_text("datrix")).splitlines()[0].split()[2:]
    instance = next(line.split() for line in deck.splitlines() if line.startswith("xdut "))
    nodes = dict(zip(ports, instance[1:-1]))

    assert len(instance) - 2 == len(ports)
    assert nodes["pd"] == "pd"
    assert "vpd pd 0 dc 0" in deck.splitlines()


def test_model_deck_passes_pd_to_the_model():
    lines = model.model_deck("h", "card.lib", -30).splitlines()
    header = next(line.split() for line in lines if line.startswith(".subckt datrix "))
    instance = next(line.split() for line in lines if line.startswith("nmix "))

    assert header[-1] == "pd"
    assert instance[1:-1] == header[2:]


# supply of the compiled model


SUPPLY_DECK = """\
* model supply with pd at {pd:g} V
.model mixer datrix_va idd=6.3m
vdd vdd 0 dc {vdd:g}
vpd pd 0 dc {pd:g}
* iref from vdd through 6 kohm, a reference with a compliance: about 100 uA into 0.6 V
rref vdd iref 6k
rrp rf_p 0 50
rrn rf_n 0 50
rlp lo_p 0 50
rln lo_n 0 50
nmix vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref pd mixer
rip if_p 0 1k
rin if_n 0 1k

.control
pre_osdi {osdi}
op
let isupply = -i(vdd) - (v(vdd) - v(iref)) / 6k
let iref_pin = (v(vdd) - v(iref)) / 6k
print isupply iref_pin > supply.txt
.endc
.end
"""


@pytest.fixture(scope="module")
def compiled_model(tmp_path_factory):
    osdi = tmp_path_factory.mktemp("model") / "datrix.osdi"
    source = ngspice.ROOT / "model" / "datrix.va"
    subprocess.run(
        ["openvaf", str(source), "-o", str(osdi), "--target_cpu", "generic"],
        check=True,
        capture_output=True,
        timeout=120,
    )
    return osdi


def model_supply(folder, osdi, vdd, pd):
    (folder / "supply.sp").write_text(SUPPLY_DECK.format(vdd=vdd, pd=pd, osdi=osdi))
    done = subprocess.run(
        ["ngspice", "-b", "supply.sp"], cwd=folder, capture_output=True, text=True, timeout=60
    )
    assert done.returncode == 0, done.stdout + done.stderr
    return read_tones(folder / "supply.txt")["isupply"]


def model_reference(folder, osdi, vdd, pd):
    model_supply(folder, osdi, vdd, pd)
    return read_tones(folder / "supply.txt")["iref_pin"]


@pytest.mark.parametrize("vdd", [1.14, 1.26])
def test_model_draws_no_supply_with_pd_high(tmp_path, compiled_model, vdd):
    assert abs(model_supply(tmp_path, compiled_model, vdd, vdd)) < 1e-6


@pytest.mark.parametrize("vdd", [1.14, 1.26])
def test_model_supply_unchanged_with_pd_low(tmp_path, compiled_model, vdd):
    assert model_supply(tmp_path, compiled_model, vdd, 0.0) == pytest.approx(6.3e-3, rel=1e-9)


@pytest.mark.parametrize("vdd", [1.14, 1.26])
def test_model_reference_pin_opens_with_pd_high(tmp_path, compiled_model, vdd):
    # the pin rises to the supply through the 6 kohm reference, so under 2 nA flows
    assert abs(model_reference(tmp_path, compiled_model, vdd, vdd)) < 2e-9


@pytest.mark.parametrize("vdd", [1.14, 1.26])
def test_model_reference_pin_sinks_with_pd_low(tmp_path, compiled_model, vdd):
    # vdd over 6 kohm and the 5 kohm card default in series
    assert model_reference(tmp_path, compiled_model, vdd, 0.0) == pytest.approx(vdd / 11e3, rel=1e-6)
