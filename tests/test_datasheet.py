import cmath
import importlib.util
import json
import math
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet.py"
CASES = ROOT / "tests" / "cases"

SPEC = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(SPEC)
sys.modules["datasheet"] = datasheet
SPEC.loader.exec_module(datasheet)

DatasheetError = datasheet.DatasheetError
Value = datasheet.Value

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]

VALUES = """\
row,where,value,unit,netlist
gain,tt frf=5000000000.0,10.05,dB,schematic
gain,tt frf=5100000000.0,10.02,dB,schematic
gain,ss_hot frf=5150000000.0,7.75,dB,schematic
offset,"tt, sigma of 30 samples",2.84,mV,schematic
isolation,tt sample 9,72.73,dB,schematic
peak,ss_cold vdd=1.26,1.303,V,layout
sign,tt,1.0,,schematic
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def value(number, corner="tt", **fields):
    return Value(row="row", corner=corner, value=number, **fields)


# where fields


def test_where_with_a_frequency():
    fields = datasheet.parse_where("tt frf=5100000000.0", CORNERS)
    assert fields["corner"] == "tt"
    assert fields["conditions"] == (("frf", 5.1e9),)
    assert "sample" not in fields and "samples" not in fields


def test_where_with_a_statistic():
    fields = datasheet.parse_where("tt, sigma of 30 samples", CORNERS)
    assert fields == {"corner": "tt", "conditions": (), "statistic": "sigma", "samples": 30}


@pytest.mark.parametrize("statistic", ["3sigma", "sigma/mean"])
def test_where_with_a_statistic_and_a_condition(statistic):
    fields = datasheet.parse_where(f"ff_hot iref_dc=8e-05, {statistic} of 30 samples", CORNERS)
    assert fields == {
        "corner": "ff_hot",
        "conditions": (("iref_dc", 8e-05),),
        "statistic": statistic,
        "samples": 30,
    }


def test_where_with_a_sample_and_a_supply():
    assert datasheet.parse_where("tt sample 9", CORNERS)["sample"] == 9
    fields = datasheet.parse_where("ss_cold vdd=1.26", CORNERS)
    assert fields["corner"] == "ss_cold"
    assert fields["conditions"] == (("vdd", 1.26),)


@pytest.mark.parametrize(
    "text", ["", "xx_hot", "frf=5e9 tt", "tt frf=abc", "tt sample", "tt banana", "tt frf=nan"]
)
def test_where_garbled(text):
    with pytest.raises(DatasheetError):
        datasheet.parse_where(text, CORNERS)


# values.csv


def test_read_values(tmp_path):
    values = datasheet.read_values(write(tmp_path / "values.csv", VALUES), CORNERS)
    assert len(values) == 7
    assert values[1] == Value(
        row="gain",
        corner="tt",
        value=10.02,
        unit="dB",
        netlist="schematic",
        conditions=(("frf", 5.1e9),),
    )
    assert values[3].statistic == "sigma" and values[3].samples == 30
    assert values[4].sample == 9
    assert values[5].netlist == "layout"
    assert values[6].unit == ""
    rows = datasheet.group_by_row(values)
    assert list(rows) == ["gain", "offset", "isolation", "peak", "sign"]
    assert [v.value for v in rows["gain"]] == [10.05, 10.02, 7.75]


def test_read_values_missing_file(tmp_path):
    with pytest.raises(DatasheetError, match="not found"):
        datasheet.read_values(tmp_path / "values.csv", CORNERS)


def test_read_values_three_sigma_gives_both_bounds(tmp_path):
    text = (
        "row,where,value,unit,netlist\n"
        'cm,"ff_hot iref_dc=8e-05, 3sigma of 30 samples",-1.9,mV,schematic\n'
        'cm,"ff_hot iref_dc=8e-05, 3sigma of 30 samples",12.4,mV,schematic\n'
    )
    values = datasheet.read_values(write(tmp_path / "values.csv", text), CORNERS)

    assert [value.value for value in values] == [-1.9, 12.4]


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("row,where,value,unit\ngain,tt,1,dB\n", "header"),
        ("row,where,value,unit,netlist\n", "no data"),
        ("row,where,value,unit,netlist\ngain,tt,1,dB\n", "4 fields"),
        ("row,where,value,unit,netlist\ngain,tt,ten,dB,schematic\n", "not a number"),
        ("row,where,value,unit,netlist\ngain,tt,inf,dB,schematic\n", "not finite"),
        ("row,where,value,unit,netlist\ngain,xx,1,dB,schematic\n", "corner"),
        ("row,where,value,unit,netlist\ngain,tt,1,dB,extracted\n", "netlist"),
        ("row,where,value,unit,netlist\ngain,tt,1,dB,schematic\ngain,tt,2,dB,schematic\n", "twice"),
        (
            "row,where,value,unit,netlist\n"
            + 'cm,"tt, 3sigma of 30 samples",1,mV,schematic\n' * 3,
            "twice",
        ),
        (
            "row,where,value,unit,netlist\n"
            + 'offset,"tt, sigma of 30 samples",1,mV,schematic\n' * 2,
            "twice",
        ),
    ],
)
def test_read_values_garbled(tmp_path, text, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(write(tmp_path / "values.csv", text), CORNERS)


# least, typical, greatest


@pytest.mark.parametrize("numbers", [[7.75, 11.04, 10.02], [11.04, 10.02, 7.75]])
def test_least_and_greatest_in_either_order(numbers):
    values = [value(number, corner) for number, corner in zip(numbers, CORNERS)]
    assert datasheet.least(values).value == 7.75
    assert datasheet.greatest(values).value == 11.04


@pytest.mark.parametrize("numbers", [[-0.55, 0.25], [0.25, -0.55]])
def test_least_and_greatest_across_zero(numbers):
    values = [value(number, corner) for number, corner in zip(numbers, CORNERS)]
    assert datasheet.least(values).value == -0.55
    assert datasheet.greatest(values).value == 0.25


def test_least_of_nothing_fails():
    with pytest.raises(DatasheetError):
        datasheet.least([])
    with pytest.raises(DatasheetError):
        datasheet.greatest([])


def test_typical_is_the_tt_value():
    values = [value(7.77, "ss_hot"), value(10.02, "tt"), value(11.0, "ss_cold")]
    assert datasheet.typical(values).value == 10.02


def test_typical_takes_the_band_centre():
    values = [
        value(10.05, conditions=(("frf", 5.0e9),)),
        value(10.02, conditions=(("frf", 5.1e9),)),
        value(10.00, conditions=(("frf", 5.15e9),)),
    ]
    assert datasheet.typical(values).value == 10.02
    assert datasheet.typical(values[::-1]).value == 10.02


def test_no_typical_for_samples_or_without_tt():
    samples = [value(81.8, sample=1), value(72.7, sample=9)]
    assert datasheet.typical(samples) is None
    assert datasheet.typical([value(7.75, "ss_hot")]) is None


def test_spread_says_where_values_differ():
    values = [
        value(7.75, "ss_hot", conditions=(("frf", 5.15e9),)),
        value(10.02, "tt", conditions=(("frf", 5.1e9),)),
    ]
    assert datasheet.spread(values) == ("7.750 (ss_hot, 5.15 GHz)", "10.02", "10.02 (tt, 5.1 GHz)")
    same = [value(0.0, corner) for corner in CORNERS]
    assert datasheet.spread(same) == ("0", "0", "0")


# corners


def test_group_by_corner_keeps_the_corner_order():
    values = [value(3.0, "ff_hot"), value(1.0, "tt"), value(2.0, "ss_hot")]
    groups = datasheet.group_by_corner(values, CORNERS)
    assert list(groups) == ["tt", "ss_hot", "ff_hot"]
    assert groups["ff_hot"][0].value == 3.0


def test_group_by_corner_rejects_an_unknown_corner():
    with pytest.raises(DatasheetError, match="xx"):
        datasheet.group_by_corner([value(1.0, "xx")], CORNERS)


def test_one_per_corner():
    values = [value(float(index), corner) for index, corner in enumerate(CORNERS[::-1])]
    ordered = datasheet.one_per_corner(values, CORNERS)
    assert [v.corner for v in ordered] == CORNERS
    with pytest.raises(DatasheetError, match="0 values at ff_hot"):
        datasheet.one_per_corner(values[1:], CORNERS)
    with pytest.raises(DatasheetError, match="2 values at tt"):
        datasheet.one_per_corner(values + [value(9.0, "tt")], CORNERS)


# input match


def test_s11_known_loads():
    assert datasheet.s11(1 / 50, 0) == pytest.approx(0)
    assert datasheet.s11(0, 0) == pytest.approx(1)
    assert datasheet.s11(1 / 100, 0) == pytest.approx(1 / 3)
    assert datasheet.s11(1 / 25, 0) == pytest.approx(-1 / 3)


def test_s11_matches_the_impedance_form():
    conductance, susceptance = 0.02156, 0.00573
    impedance = 1 / complex(conductance, susceptance)
    expected = (impedance - 50) / (impedance + 50)
    assert datasheet.s11(conductance, susceptance) == pytest.approx(expected, rel=1e-12)
    # a shunt capacitance turns the reflection clockwise
    assert cmath.phase(datasheet.s11(1 / 50, 0.005)) < 0


def test_s11_db():
    assert datasheet.s11_db(0.1) == pytest.approx(-20.0)
    assert datasheet.s11_db(complex(0, -0.5)) == pytest.approx(20 * math.log10(0.5))


def test_reflection_text_sign():
    assert datasheet.reflection_text(1 / 100, 0, "RF") == "-9.5 dB at 0 deg"
    assert datasheet.reflection_text(1 / 25, 0, "RF") == "-9.5 dB at 180 deg"
    with pytest.raises(DatasheetError, match="not positive"):
        datasheet.reflection_text(-0.01, 0, "RF")


def test_shunt_text():
    frequency = 5.1e9
    susceptance = 2 * math.pi * frequency * 179e-15
    assert datasheet.shunt_text(1 / 46.4, susceptance, frequency) == "46.4 ohm, 179 fF"


PORTS = """\
idd = 6.3166940827e-03
grf = 2.1558233305e-02
brf = 5.7337809002e-03
krf = 9.0915220124e-01
glo = 2.0765197305e-02
blo = 3.2181750147e-03
"""


def test_read_ports(tmp_path):
    ports = datasheet.read_ports(write(tmp_path / "ports.txt", PORTS))
    assert ports == {
        "grf": pytest.approx(2.1558233305e-02),
        "brf": pytest.approx(5.7337809002e-03),
        "glo": pytest.approx(2.0765197305e-02),
        "blo": pytest.approx(3.2181750147e-03),
    }


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        (PORTS.replace("blo = ", "bl0 = "), "no blo"),
        (PORTS + "grf 0.02\n", "expected 'name = number'"),
        (PORTS.replace("2.1558233305e-02", "abc"), "not a number"),
        (PORTS + "grf = 0.03\n", "twice"),
    ],
)
def test_read_ports_garbled(tmp_path, text, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_ports(write(tmp_path / "ports.txt", text))


def test_read_ports_missing(tmp_path):
    with pytest.raises(DatasheetError, match="not found"):
        datasheet.read_ports(tmp_path / "tt" / "ports.txt")


# records


BAND = """\
# generated by scripts/model_records.py (make model-records)
corner,frf_hz,source,gain_db
tt,5.15e9,model,10.1
tt,5.0e9,model,10.2
tt,5.1e9,transistor,10.02
"""


def test_read_records_and_curves(tmp_path):
    path = write(tmp_path / "band.csv", BAND)
    records = datasheet.read_records(path, datasheet.BAND_COLUMNS, CORNERS)
    assert records[0] == {"corner": "tt", "frf_hz": 5.15e9, "source": "model", "gain_db": 10.1}
    found = datasheet.curves(records, "frf_hz", "gain_db")
    assert found["tt"]["model"] == ((5.0e9, 5.15e9), (10.2, 10.1))
    assert found["tt"]["transistor"] == ((5.1e9,), (10.02,))
    datasheet.check_curves(found, "band.csv", ["tt"], ["tt"])
    with pytest.raises(DatasheetError, match="no model curve at ss_hot"):
        datasheet.check_curves(found, "band.csv", ["tt", "ss_hot"], ["tt"])


def test_check_curves_wants_transistor_points_where_asked():
    model_only = ((5.0e9, 5.15e9), (10.2, 10.1))
    points = ((5.1e9,), (7.7,))
    found = {"tt": {"model": model_only}, "ss_hot": {"model": model_only, "transistor": points}}
    datasheet.check_curves(found, "compression.csv", ["tt", "ss_hot"], ["ss_hot"])
    with pytest.raises(DatasheetError, match="no transistor points at tt"):
        datasheet.check_curves(found, "compression.csv", ["tt", "ss_hot"], ["tt", "ss_hot"])


def test_read_records_names_the_file_line(tmp_path):
    path = write(tmp_path / "band.csv", BAND + "tt,5.2e9,model,x\n")
    with pytest.raises(DatasheetError, match="line 6: 'x' is not a number"):
        datasheet.read_records(path, datasheet.BAND_COLUMNS, CORNERS)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("# generated\n# only comments\n", "empty"),
        ("corner,frf,source,gain_db\ntt,5e9,model,10\n", "header"),
        ("corner,frf_hz,source,gain_db\n", "no data"),
        ("corner,frf_hz,source,gain_db\ntt,5e9,spice,10\n", "source"),
        ("corner,frf_hz,source,gain_db\nxx,5e9,model,10\n", "corner"),
        ("corner,frf_hz,source,gain_db\ntt,5e9,model\n", "3 fields"),
        ("corner,frf_hz,source,gain_db\ntt,5e9,model,high\n", "not a number"),
        ("corner,frf_hz,source,gain_db\ntt,5e9,model,10\ntt,5e9,model,11\n", "repeats"),
    ],
)
def test_read_records_garbled(tmp_path, text, message):
    path = write(tmp_path / "band.csv", text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_records(path, datasheet.BAND_COLUMNS, CORNERS)


def test_read_records_missing(tmp_path):
    with pytest.raises(DatasheetError, match="not found"):
        datasheet.read_records(tmp_path / "iip3.csv", datasheet.IIP3_COLUMNS, CORNERS)


# offset samples


def offset_folder(tmp_path, numbers, name="offset_mv"):
    folder = tmp_path / "offset"
    for sample, number in enumerate(numbers, start=1):
        write(folder / f"tt_sample_{sample}" / "post.log", f"{name} = {number}\n")
    return folder


def test_read_samples_in_sample_order(tmp_path):
    numbers = [1.0, -1.0, 2.0, -2.0, 0.5, 3.0, -4.0, 0.25, 1.5, -0.75, 2.5]
    offsets = datasheet.read_samples(offset_folder(tmp_path, numbers), "offset_mv")
    # sample 10 sorts before sample 2 by name
    assert offsets == numbers


def test_check_sigma(tmp_path):
    offsets = [1.0, -1.0, 2.0, -2.0]
    sigma = math.sqrt(10 / 3)
    datasheet.check_sigma(offsets, sigma, 4)
    with pytest.raises(DatasheetError, match="another run"):
        datasheet.check_sigma(offsets, 2 * sigma, 4)
    with pytest.raises(DatasheetError, match="another run"):
        datasheet.check_sigma(offsets, statistics.pstdev(offsets), 4)
    with pytest.raises(DatasheetError, match="values.csv has 30"):
        datasheet.check_sigma(offsets, sigma, 30)


def test_read_samples_garbled(tmp_path):
    folder = offset_folder(tmp_path, [1.0, 2.0, 3.0])
    write(folder / "tt_sample_2" / "post.log", "offset_mv = oops\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_samples(folder, "offset_mv")


def test_read_samples_missing_figure_log_or_sample(tmp_path):
    folder = offset_folder(tmp_path, [1.0, 2.0, 3.0], name="offset_v")
    with pytest.raises(DatasheetError, match="no offset_mv"):
        datasheet.read_samples(folder, "offset_mv")

    folder = offset_folder(tmp_path / "a", [1.0, 2.0, 3.0])
    (folder / "tt_sample_3" / "post.log").unlink()
    with pytest.raises(DatasheetError, match="not found"):
        datasheet.read_samples(folder, "offset_mv")

    folder = offset_folder(tmp_path / "b", [1.0, 2.0, 3.0])
    (folder / "tt_sample_2" / "post.log").unlink()
    (folder / "tt_sample_2").rmdir()
    with pytest.raises(DatasheetError, match="not numbered"):
        datasheet.read_samples(folder, "offset_mv")

    with pytest.raises(DatasheetError, match="no such folder"):
        datasheet.read_samples(tmp_path / "none", "offset_mv")


# rows and limits


def test_limit_text():
    assert datasheet.limit_text({"min": 6}) == "at least 6"
    assert datasheet.limit_text({"max": 0.5}) == "at most 0.5"
    assert datasheet.limit_text({"min": -15, "max": 15}) == "-15 to 15"
    assert datasheet.limit_text({}) == "none"


def test_number_text():
    assert datasheet.number_text(11.0025) == "11.00"
    assert datasheet.number_text(7.74931) == "7.749"
    assert datasheet.number_text(0.0736651) == "0.07367"
    assert datasheet.number_text(-0.554448) == "-0.5544"
    assert datasheet.number_text(0.0) == "0"
    assert datasheet.number_text(-1.0) == "-1"


def test_location():
    band_edge = value(1.0, "ss_hot", conditions=(("frf", 5.0e9),))
    high_supply = value(1.0, "ss_cold", conditions=(("vdd", 1.26),))
    assert datasheet.location(band_edge) == "ss_hot, 5.0 GHz"
    assert datasheet.location(high_supply) == "ss_cold, 1.26 V"
    assert datasheet.location(value(1.0, sample=9)) == "tt, sample 9"


def test_cells_that_open_with_a_list_marker_are_escaped():
    lines = datasheet.list_table("T", ["A", "B"], [["-1 to 1", ""], ["%", "+1"]], [1, 1])
    assert "   * - \\-1 to 1" in lines
    assert "     -" in lines
    assert "   * - \\%" in lines
    assert "     - \\+1" in lines


# configurations and runs


LIMITS = """\
[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[spec]]
name = "gain"
figure = "conversion.gain_db"
min = 6
unit = "dB"
about = "conversion gain"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 5
unit = "mV"
samples = 3
statistic = "sigma"
about = "IF offset sigma"

[[spec]]
name = "nf"
figure = "noise.nf_ssb_db"
max = 16
unit = "dB"
about = "SSB noise figure estimate"
"""

CONFIG = """\
include = "signoff/mixer.limits.toml"

[library]
cells = ["core", "if_buffer", "bias"]

[[cell]]
name = "core"
layout = "build/gds/core.gds"
parasitics = "c"

[[spec]]
name = "quad_vds"
figure = "headroom.quad_vds_min_v"
min = 0.12
unit = "V"
stretch = true
about = "least quad drain-source voltage"

[[spec]]
name = "model_gain"
figure = "model.model_gain_db"
min = 6
unit = "dB"
about = "model gain"
"""

RUN_VALUES = """\
row,where,value,unit,netlist
gain,tt frf=5100000000.0,10.02,dB,schematic
gain,ss_hot frf=5100000000.0,7.7,dB,schematic
offset,"tt, sigma of 3 samples",2.8,mV,schematic
nf,tt,13.8,dB,schematic
nf,ss_hot,15.5,dB,schematic
quad_vds,tt,0.14,V,schematic
quad_vds,ss_hot,0.07,V,schematic
model_gain,tt,10.1,dB,schematic
model_gain,ss_hot,7.9,dB,schematic
"""


def mixer_config(tmp_path):
    write(tmp_path / "signoff" / "mixer.limits.toml", LIMITS)
    path = write(tmp_path / "signoff" / "mixer.toml", CONFIG)
    return datasheet.load_config(path, root=tmp_path)


# signoff's table.md and report.json of the run above, in the form signoff writes them
RUN_TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain | at least 6 | 7.7 | dB | ss_hot frf=5100000000.0 | 7.7 | 10.02 | met |
| IF offset sigma | at most 5 | 2.8 | mV | tt, sigma of 3 samples | 2.8 | 2.8 | met |
| SSB noise figure estimate | at most 16 | 15.5 | dB | ss_hot | 13.8 | 15.5 | met |
| least quad drain-source voltage | at least 0.12 | 0.07 | V | ss_hot | 0.07 | 0.14 | missed (stretch) |
| model gain | at least 6 | 7.9 | dB | ss_hot | 7.9 | 10.1 | met |
"""


def report_items(**changes):
    """The spec items of report.json for the run above, with some changed."""
    items = {
        "gain": {"name": "gain", "status": "pass", "text": "7.7 dB (at least 6) at ss_hot frf=5100000000.0"},
        "offset": {"name": "offset", "status": "pass", "text": "2.8 mV (at most 5) at tt, sigma of 3 samples"},
        "nf": {"name": "nf", "status": "pass", "text": "15.5 dB (at most 16) at ss_hot"},
        "model_gain": {"name": "model_gain", "status": "pass", "text": "7.9 dB (at least 6) at ss_hot"},
    }
    for name, change in changes.items():
        if change is None:
            del items[name]
        else:
            items[name] = dict(items[name], **change)
    return list(items.values())


def report_text(items, verdict="OPEN"):
    notes = ["stretch row quad_vds, missed: 0.07 V (at least 0.12) at ss_hot"]
    spec = {"status": "pass", "seconds": 12.5, "items": items, "figures": {}, "notes": notes}
    return json.dumps(
        {"version": "1", "name": "mixer", "top": None, "verdict": verdict, "release": False,
         "not_run": [], "figures": {"spec.gain": 7.7}, "checks": {"spec": spec}, "inputs": {}},
        indent=1,
    )


def mixer_run(tmp_path, text=RUN_VALUES, items=None, table=RUN_TABLE):
    config = mixer_config(tmp_path)
    values = datasheet.read_values(write(tmp_path / "values.csv", text), config.corners)
    rows = datasheet.values_of_rows(config, datasheet.group_by_row(values))
    verdict, found, date = datasheet.read_report(
        write(tmp_path / "report.json", report_text(report_items() if items is None else items))
    )
    statuses = datasheet.row_statuses(config, found, datasheet.read_table(write(tmp_path / "table.md", table)), "run")
    return datasheet.Run(config, rows, verdict, statuses, "2026-12-25")


def test_load_config(tmp_path):
    config = mixer_config(tmp_path)
    assert config.name == "mixer"
    assert config.corners == ["tt", "ss_hot"]
    names = [spec["name"] for spec in config.specs]
    assert names == ["gain", "offset", "nf", "quad_vds", "model_gain"]
    assert [spec["group"] for spec in config.specs][2:4] == ["specification", "project"]
    assert config.extracted == ["core"]
    assert config.schematic == ["if_buffer", "bias"]


def test_source_text(tmp_path):
    config = mixer_config(tmp_path)
    sources = {spec["name"]: datasheet.source_text(config, spec) for spec in config.specs}
    assert sources == {
        "gain": "extracted core",
        "offset": "extracted core, 3 mismatch samples",
        "nf": "extracted core, estimate",
        "quad_vds": "extracted core",
        "model_gain": "model",
    }


def test_row_lines(tmp_path):
    lines = {line.description: line for line in datasheet.row_lines(mixer_run(tmp_path))}
    gain = lines["conversion gain"]
    assert gain.least == "7.700 (ss_hot, 5.1 GHz)"
    assert gain.typical == "10.02"
    assert gain.greatest == "10.02 (tt, 5.1 GHz)"
    assert (gain.limit, gain.status, gain.run) == ("at least 6", "met", "mixer.toml, 2026-12-25")
    assert lines["least quad drain-source voltage"].status == "missed, stretch"
    assert lines["IF offset sigma"].typical == "2.800"


def test_every_row_needs_values(tmp_path):
    text = "\n".join(line for line in RUN_VALUES.splitlines() if not line.startswith("model_gain"))
    with pytest.raises(DatasheetError, match="no value of row model_gain"):
        mixer_run(tmp_path, text + "\n")


def test_a_stray_row_in_the_values_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not in the configuration: tail_vds"):
        mixer_run(tmp_path, RUN_VALUES + "tail_vds,tt,0.1,V,schematic\n")


# statuses, from signoff's report alone


def test_statuses_from_the_report_and_table(tmp_path):
    run = mixer_run(tmp_path)
    assert run.statuses == {
        "gain": "met",
        "offset": "met",
        "nf": "met",
        "quad_vds": "missed, stretch",
        "model_gain": "met",
    }
    assert run.verdict == "OPEN"


@pytest.mark.parametrize(
    "name, change, status",
    [
        # values inside the row's limits, and the report's word stands
        ("gain", {"status": "fail"}, "missed"),
        ("nf", {"status": "fail", "pending": "noise margin after layout"}, "missed, open"),
        ("model_gain", {"status": "error", "text": "no value was measured"}, "not measured"),
    ],
)
def test_a_row_status_is_the_reports_whatever_its_values(tmp_path, name, change, status):
    run = mixer_run(tmp_path, items=report_items(**{name: change}))
    assert run.statuses[name] == status
    others = {key: value for key, value in run.statuses.items() if key not in (name, "quad_vds")}
    assert set(others.values()) == {"met"}


def test_a_row_outside_its_limits_that_the_report_passes_is_met(tmp_path):
    # gain 5.5 dB against at least 6: the datasheet judges nothing
    text = RUN_VALUES.replace("gain,ss_hot frf=5100000000.0,7.7", "gain,ss_hot frf=5100000000.0,5.5")
    lines = {line.description: line for line in datasheet.row_lines(mixer_run(tmp_path, text))}
    assert lines["conversion gain"].status == "met"
    assert lines["conversion gain"].least == "5.500 (ss_hot, 5.1 GHz)"


def test_a_stretch_row_status_from_the_table(tmp_path):
    table = RUN_TABLE.replace("| missed (stretch) |", "| met on the schematic (stretch) |")
    assert mixer_run(tmp_path, table=table).statuses["quad_vds"] == "met on the schematic, stretch"


def test_a_binding_row_without_its_item_fails(tmp_path):
    with pytest.raises(DatasheetError, match="report.json has no item for row nf"):
        mixer_run(tmp_path, items=report_items(nf=None))


@pytest.mark.parametrize(
    "table, message",
    [
        (RUN_TABLE.replace("| model gain |", "| model gain at tt |"), "does not list the rows"),
        ("\n".join(RUN_TABLE.splitlines()[:-1]) + "\n", "does not list the rows"),
        (RUN_TABLE.replace("| missed (stretch) |", "| missed |"), "stretch row quad_vds is 'missed'"),
        (RUN_TABLE.replace("| IF offset sigma | at most 5 |", "| IF offset sigma |"), "line 4: 7 cells"),
        (RUN_TABLE.replace("| 10.1 | met |", "| 10.1 | fine |"), "unknown status 'fine'"),
        (RUN_TABLE.replace("| Status |", "| State |"), "header"),
        ("", "header"),
        (RUN_TABLE.splitlines()[0] + "\n" + RUN_TABLE.splitlines()[1] + "\n", "no rows"),
    ],
)
def test_a_garbled_table_fails(tmp_path, table, message):
    with pytest.raises(DatasheetError, match=message):
        mixer_run(tmp_path, table=table)


def test_a_table_row_with_a_bar_in_its_text(tmp_path):
    table = write(tmp_path / "table.md", RUN_TABLE.replace("| model gain |", "| model \\| gain |"))
    assert datasheet.read_table(table)[-1] == ("model | gain", "met")


def test_the_table_of_a_real_run():
    rows = datasheet.read_table(CASES / "signoff_power" / "table.md")
    assert rows == [("supply power with LO on, bench reference excluded", "met on the schematic")]
    values = datasheet.read_values(CASES / "signoff_power" / "values.csv", CORNERS)
    assert [(value.row, value.corner, value.unit, value.netlist) for value in values] == [
        ("power", "tt", "mW", "schematic")
    ]


def test_the_datasheet_judges_no_row():
    for name in ("within", "row_met", "check_rows", "check_samples", "status_text"):
        assert not hasattr(datasheet, name), name


def test_read_report(tmp_path):
    items = [{"name": "gain", "status": "pass", "text": ""}, {"name": "nf", "status": "fail", "pending": "x"}]
    path = write(tmp_path / "report.json", report_text(items))
    verdict, found, date = datasheet.read_report(path)
    assert verdict == "OPEN"
    assert {name: item["status"] for name, item in found.items()} == {"gain": "pass", "nf": "fail"}
    assert found["nf"]["pending"] == "x"
    assert len(date) == 10 and date[4] == "-"


@pytest.mark.parametrize(
    "text",
    [
        '{"verdict": "OPEN"}',
        '{"verdict": ',
        report_text([{"name": "gain", "status": "maybe"}]),
        report_text([{"name": "gain", "status": "pass"}, {"name": "gain", "status": "fail"}]),
        report_text([{"status": "pass"}]),
    ],
    ids=["no_checks", "cut", "unknown_status", "twice", "no_name"],
)
def test_read_report_garbled(tmp_path, text):
    with pytest.raises(DatasheetError, match="not a signoff report"):
        datasheet.read_report(write(tmp_path / "report.json", text))


def test_read_report_missing(tmp_path):
    with pytest.raises(DatasheetError, match="not found"):
        datasheet.read_report(tmp_path / "report.json")


def test_tables(tmp_path):
    run = mixer_run(tmp_path)
    iip3 = [
        {"corner": "ss_hot", "source": "model", "iip3_dbm": -2.25},
        {"corner": "tt", "source": "model", "iip3_dbm": -1.0},
        {"corner": "tt", "source": "transistor", "iip3_dbm": -1.5},
    ]
    sheet = datasheet.Sheet([run], [], [], iip3, {}, [], {"iip3": "2026-12-25"})
    text = datasheet.table_text(sheet)
    assert text.splitlines()[0].startswith(".. Generated by make datasheet (scripts/datasheet.py)")
    assert "core is simulated from its extracted layout (capacitance only)" in text
    assert "if_buffer and bias blocks" in text
    assert ".. list-table:: Project rows" in text
    assert "     - \\-2.250 (ss_hot)" in text
    assert "     - transistors, core extracted" in text

    ports = {"tt": {"grf": 1 / 100, "brf": 0.0, "glo": 1 / 25, "blo": 0.0}}
    match = datasheet.match_text(ports, ["tt"], "2026-12-25")
    assert match.splitlines()[0].startswith(".. Generated by make datasheet")
    assert "     - \\-9.5 dB at 0 deg" in match
    assert "     - \\-9.5 dB at 180 deg" in match
    assert "RF port S11 at 5.1 GHz" in match and "LO port S11 at 5.0 GHz" in match


def test_no_table_without_iip3_of_each_source(tmp_path):
    run = mixer_run(tmp_path)
    iip3 = [{"corner": "tt", "source": "model", "iip3_dbm": -1.0}]
    sheet = datasheet.Sheet([run], [], [], iip3, {}, [], {"iip3": "2026-12-25"})
    with pytest.raises(DatasheetError, match="no transistor lines"):
        datasheet.table_text(sheet)


# the script


def test_missing_inputs_fail_and_name_their_run(tmp_path):
    done = subprocess.run(
        [
            sys.executable,
            str(SCRIPT),
            "--signoff",
            str(tmp_path / "signoff"),
            "--records",
            str(tmp_path / "records"),
            "--doc",
            str(tmp_path / "doc"),
        ],
        capture_output=True,
        text=True,
    )
    assert done.returncode == 1
    assert "signoff run signoff/datrix.toml" in done.stderr
    assert "make model-records" in done.stderr
    assert not (tmp_path / "doc").exists()


def test_the_pure_parts_load_without_matplotlib():
    code = (
        "import importlib.util, sys\n"
        f"spec = importlib.util.spec_from_file_location('datasheet', {str(SCRIPT)!r})\n"
        "module = importlib.util.module_from_spec(spec)\n"
        "sys.modules['datasheet'] = module\n"
        "spec.loader.exec_module(module)\n"
        "assert 'matplotlib' not in sys.modules\n"
    )
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


# run folders named after their points


@pytest.mark.parametrize(
    "name, corner, conditions, sample",
    [
        ("tt_frf_5100000000.0", "tt", (("frf", 5.1e9),), None),
        ("ss_cold_vdd_1.26", "ss_cold", (("vdd", 1.26),), None),
        ("tt_sample_3", "tt", (), 3),
        ("ff_hot", "ff_hot", (), None),
        ("ff_cold_iref_dc_0.00012_frf_5e+09", "ff_cold", (("iref_dc", 1.2e-4), ("frf", 5e9)), None),
    ],
)
def test_parse_point(name, corner, conditions, sample):
    assert datasheet.parse_point(name, CORNERS) == (corner, conditions, sample)


@pytest.mark.parametrize("name", ["xx_frf_1", "tt_frf_abc", "tt_banana", "tt_frf_", "ttx"])
def test_parse_point_garbled(name):
    with pytest.raises(DatasheetError, match="run folder"):
        datasheet.parse_point(name, CORNERS)


def point_folder(tmp_path, figures):
    folder = tmp_path / "conversion"
    for name, text in figures.items():
        write(folder / name / "post.log", text)
    return folder


def test_read_points(tmp_path):
    folder = point_folder(
        tmp_path,
        {
            "tt_frf_5100000000.0": "gain_db = 10.02\ngain_pins_db = 4.51\n",
            "ss_hot_frf_5150000000.0": "gain_db = 7.75\ngain_pins_db = 2.2\n",
        },
    )
    values = datasheet.read_points(folder, "gain_pins_db", CORNERS, "dB")
    assert sorted((value.corner, value.value) for value in values) == [("ss_hot", 2.2), ("tt", 4.51)]
    assert [value.unit for value in values] == ["dB", "dB"]
    hot = next(value for value in values if value.corner == "ss_hot")
    assert hot.conditions == (("frf", 5.15e9),)


def test_read_points_faults(tmp_path):
    folder = point_folder(tmp_path / "a", {"tt_frf_5100000000.0": "gain_db = 10.02\n"})
    with pytest.raises(DatasheetError, match="no gain_pins_db"):
        datasheet.read_points(folder, "gain_pins_db", CORNERS)

    folder = point_folder(tmp_path / "b", {"tt_frf_5100000000.0": "gain_pins_db = 4.5\n"})
    (folder / "tt_frf_5100000000.0" / "post.log").unlink()
    with pytest.raises(DatasheetError, match="not found"):
        datasheet.read_points(folder, "gain_pins_db", CORNERS)

    (tmp_path / "c").mkdir()
    with pytest.raises(DatasheetError, match="no run folders"):
        datasheet.read_points(tmp_path / "c", "gain_pins_db", CORNERS)
    with pytest.raises(DatasheetError, match="no such folder"):
        datasheet.read_points(tmp_path / "none", "gain_pins_db", CORNERS)


# figures printed beside the rows


POWER_SPECS = [
    {"name": "gain", "figure": "conversion.gain_db", "about": "gain", "min": 6, "group": "specification"},
    {"name": "power", "figure": "power.power_mw", "about": "power", "max": 8, "group": "specification"},
    {"name": "power_high", "figure": "power.power_mw", "about": "power", "group": "project"},
]


def power_run(power_values):
    config = datasheet.Config("datrix", ["tt", "ff_cold"], POWER_SPECS, ["core"], ["bias"], "c")
    centre = (("frf", 5.1e9),)
    values = {
        "gain": [value(10.02, "tt", conditions=centre), value(9.1, "ff_cold", conditions=centre)],
        "power": [value(7.67, "tt")],
        "power_high": power_values,
    }
    return datasheet.Run(config, values, "PASS", {}, "2026-12-25")


def pins_values():
    centre, edge = (("frf", 5.1e9),), (("frf", 5.15e9),)
    return [
        value(4.5, "tt", conditions=centre),
        value(3.1, "ff_cold", conditions=centre),
        value(2.9, "ff_cold", conditions=edge),
    ]


@pytest.mark.parametrize("numbers", [[-66.9, -70.2, -61.5], [-61.5, -70.2, -66.9]])
def test_printed_lines(numbers):
    lo2 = datasheet.sample_values(numbers, "p_lo2_dbm", "dBm")
    isolation = datasheet.sample_values([-3 - number for number in numbers], "lo2", "dB")
    high = Value(row="power_high", corner="ff_cold", value=9.45, conditions=(("vdd", 1.26),))
    lines = datasheet.printed_lines(power_run([high]), lo2, isolation, pins_values())

    power, lo2_isolation, pins, highest = lines
    assert power.unit == "dBm" and power.source == "extracted core, 3 mismatch samples"
    assert power.least == "-70.20 (tt, sample 2)"
    assert power.greatest == f"-61.50 (tt, sample {numbers.index(-61.5) + 1})"
    assert power.typical == "" and power.status == "printed"
    assert lo2_isolation.least.startswith("58.50") and lo2_isolation.greatest.startswith("67.20")
    assert (pins.least, pins.typical) == ("2.900 (ff_cold, 5.15 GHz)", "4.500")
    assert highest.least == highest.greatest == "9.450"
    assert highest.status == "from row power_high"
    assert highest.run == "datrix.toml, 2026-12-25"


def test_highest_power_only_at_its_corner_and_supply():
    others = [
        value(7.67, "tt", conditions=(("vdd", 1.26),)),
        value(8.2, "ff_cold"),
        value(9.9, "ff_cold", conditions=(("vdd", 1.26), ("iref_dc", 1.2e-4))),
    ]
    assert datasheet.highest_power(power_run(others)) == []
    high = value(9.45, "ff_cold", conditions=(("vdd", 1.26),))
    assert datasheet.highest_power(power_run(others + [high])) == [high]


def test_highest_power_not_run_is_said():
    lo2 = datasheet.sample_values([-66.9], "p_lo2_dbm", "dBm")
    lines = datasheet.printed_lines(power_run([value(8.2, "ff_cold")]), lo2, lo2, pins_values())
    highest = lines[-1]
    assert (highest.least, highest.typical, highest.greatest) == ("", "", "")
    assert highest.status == "not run, no power row at ff_cold and 1.26 V"


def test_gain_rows_by_corner():
    rows = datasheet.gain_rows(power_run([]), pins_values())
    assert rows == [["tt", "10.02", "4.500"], ["ff_cold", "9.100", "3.100"]]
    with pytest.raises(DatasheetError, match="0 values at ff_cold"):
        datasheet.gain_rows(power_run([]), pins_values()[:1])


def test_tables_hold_the_printed_figures(tmp_path):
    run = mixer_run(tmp_path)
    lo2 = datasheet.sample_values([-66.9, -70.2], "p_lo2_dbm", "dBm")
    printed = datasheet.printed_lines(power_run([]), lo2, lo2, pins_values())
    iip3 = [
        {"corner": "tt", "source": "model", "iip3_dbm": -1.0},
        {"corner": "tt", "source": "transistor", "iip3_dbm": -1.5},
    ]
    rows = [["tt", "10.02", "4.500"]]
    sheet = datasheet.Sheet([run], [], [], iip3, {}, [], {"iip3": "2026-12-25"}, printed, rows)

    text = datasheet.table_text(sheet)

    assert ".. list-table:: Figures printed beside the rows" in text
    assert "LO power at 2 f_LO reaching the RF source" in text
    assert ".. list-table:: Conversion gain at 5.1 GHz by corner, dB (mixer.toml, 2026-12-25" in text
    assert "     - From the RF pins" in text
    assert text.index("Figures printed") < text.index("by corner") < text.index("Records")


# offset plot


def test_offset_histogram_shows_the_limit(tmp_path, monkeypatch):
    saved = []
    monkeypatch.setattr(datasheet, "plot_save", lambda pyplot, figure, path: saved.append(figure))

    datasheet.plot_offsets([1.0, -1.5, 2.5, 0.2], 1.7, 5.0, "run", tmp_path / "offset.png")

    (axes,) = saved[0].axes
    vertical = [line for line in axes.lines if len(set(line.get_xdata())) == 1]
    positions = sorted(line.get_xdata()[0] for line in vertical)
    assert -5.0 in positions and 5.0 in positions
    low, high = axes.get_xlim()
    assert low < -5.0 and high > 5.0
    labels = [text.get_text() for text in axes.get_legend().get_texts()]
    assert "limit on sigma, \u00b15 mV" in labels


def test_highest_power_from_the_recorded_run():
    lo2 = datasheet.sample_values([-66.9], "p_lo2_dbm", "dBm")
    high = Value(row="power", corner="ff_cold", value=8.95, conditions=(("vdd", 1.26),))
    run = power_run([value(8.2, "ff_cold")])
    lines = datasheet.printed_lines(run, lo2, lo2, pins_values(), ([high], "2026-12-25"))
    highest = lines[-1]
    assert highest.least == highest.greatest == "8.950"
    assert highest.status == "recorded run"
    assert highest.run == "make sensitivity, 2026-12-25"


def test_a_row_of_the_run_comes_before_the_recorded_run():
    lo2 = datasheet.sample_values([-66.9], "p_lo2_dbm", "dBm")
    row = Value(row="power_high", corner="ff_cold", value=9.45, conditions=(("vdd", 1.26),))
    recorded = Value(row="power", corner="ff_cold", value=8.95, conditions=(("vdd", 1.26),))
    lines = datasheet.printed_lines(power_run([row]), lo2, lo2, pins_values(), ([recorded], "2026-12-25"))
    assert lines[-1].least == "9.450"
    assert lines[-1].status == "from row power_high"


def test_recorded_power_missing_run_gives_none(tmp_path):
    assert datasheet.recorded_power(tmp_path, None) is None
