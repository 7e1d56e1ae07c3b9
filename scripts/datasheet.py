"""Datasheet plots and tables from the last sign-off and model-records runs."""

import argparse
import csv
import json
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("datrix", "core")

TYPICAL = "tt"
BAND_CENTRE_HZ = 5.1e9
BAND_GHZ = (5.0, 5.15)
RF_PORT_HZ = 5.1e9
LO_PORT_HZ = 5.0e9
REFERENCE_OHMS = 50.0
P1DB_LIMIT_DBM = -12.0

OFFSET_ROW = "offset"
ESTIMATES = ("nf",)
SOURCES = ("model", "transistor")
PORT_ADMITTANCES = ("grf", "brf", "glo", "blo")

# benches whose run folders hold figures printed beside the rows
ISOLATION_BENCH = "isolation"
CONVERSION_BENCH = "conversion"

# the highest supply power: fast transistors, -20 C and the high supply
POWER_FIGURE = "power.power_mw"
HIGHEST_POWER_CORNER = "ff_cold"
HIGHEST_POWER_VDD = 1.26
HIGHEST_POWER_RUN = "power_high"

# make model-records runs the transistors on the netlist of the model bench's signoff sim run
RECORDS_NETLIST = "core extracted"

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout")
COMPRESSION_COLUMNS = ["corner", "prf_dbm", "source", "gain_db"]
BAND_COLUMNS = ["corner", "frf_hz", "source", "gain_db"]
IIP3_COLUMNS = ["corner", "source", "iip3_dbm"]

STATISTIC = re.compile(r"^(?P<head>.*?),\s*(?P<statistic>[0-9a-z/]+) of (?P<samples>\d+) samples$")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
POINT_CONDITION = re.compile(r"([a-z][a-z0-9_]*?)_([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?=_|$)")
CONDITION_KEY = re.compile(r"^[a-z_][a-z0-9_]*$")


class DatasheetError(Exception):
    """A missing, stale or garbled input that stops the datasheet."""


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    value: float
    unit: str = ""
    netlist: str = "schematic"
    conditions: tuple = ()
    sample: int | None = None
    samples: int | None = None
    statistic: str | None = None


@dataclass
class Config:
    name: str
    corners: list
    specs: list
    extracted: list
    schematic: list
    parasitics: str = ""


@dataclass
class Run:
    config: Config
    values: dict
    verdict: str
    statuses: dict
    date: str


@dataclass
class Line:
    description: str
    least: str
    typical: str
    greatest: str
    unit: str
    limit: str
    source: str
    run: str
    status: str
    group: str = "specification"


@dataclass
class Sheet:
    runs: list
    band: list
    compression: list
    iip3: list
    ports: dict
    offsets: list
    records_dates: dict = field(default_factory=dict)
    printed: list = field(default_factory=list)
    gain_by_corner: list = field(default_factory=list)


# inputs


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise DatasheetError(f"{path}: cannot read ({exc})") from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}") from None


def file_date(path):
    try:
        stamp = Path(path).stat().st_mtime
    except OSError as exc:
        raise DatasheetError(f"{path}: cannot read its date ({exc})") from None
    return datetime.fromtimestamp(stamp, timezone.utc).date().isoformat()


def parse_number(text, where):
    try:
        number = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(number):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return number


def parse_where(text, corners):
    """Corner, conditions, sample and statistic of a 'where' field of values.csv."""
    fields = {}
    head = text.strip()
    match = STATISTIC.match(head)
    if match:
        head = match["head"]
        fields["statistic"] = match["statistic"]
        fields["samples"] = int(match["samples"])

    tokens = head.split()
    if not tokens or tokens[0] not in corners:
        raise DatasheetError(f"'{text}': no known corner first")
    fields["corner"] = tokens[0]

    conditions = []
    rest = tokens[1:]
    while rest:
        token = rest.pop(0)
        if token == "sample" and rest and rest[0].isdigit() and "sample" not in fields:
            fields["sample"] = int(rest.pop(0))
            continue
        key, equals, number = token.partition("=")
        if not equals or not CONDITION_KEY.match(key):
            raise DatasheetError(f"'{text}': cannot read '{token}'")
        conditions.append((key, parse_number(number, f"'{text}'")))
    fields["conditions"] = tuple(conditions)
    return fields


def read_values(path, corners):
    """Every line of a values.csv left by signoff run, as Value records in file order."""
    path = Path(path)
    lines = list(csv.reader(read_text(path).splitlines()))
    if not lines:
        raise DatasheetError(f"{path}: empty file")
    if lines[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: header is not {','.join(VALUE_COLUMNS)}")

    values = []
    seen = {}
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path}: line {number}"
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{where}: {len(fields)} fields, header has {len(VALUE_COLUMNS)}")
        row, place, text, unit, netlist = fields
        if not row:
            raise DatasheetError(f"{where}: no row name")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where}: netlist '{netlist}' is none of {', '.join(NETLISTS)}")
        try:
            parsed = parse_where(place, corners)
        except DatasheetError as exc:
            raise DatasheetError(f"{where}: {exc}") from None
        # a three-sigma row gives the mean less and plus three sigma, one line each
        seen[row, place] = seen.get((row, place), 0) + 1
        if seen[row, place] > (2 if parsed.get("statistic") == "3sigma" else 1):
            raise DatasheetError(f"{where}: {row} at '{place}' given twice")
        values.append(
            Value(row=row, value=parse_number(text, where), unit=unit, netlist=netlist, **parsed)
        )
    if not values:
        raise DatasheetError(f"{path}: no data lines")
    return values


def group_by_row(values):
    rows = {}
    for value in values:
        rows.setdefault(value.row, []).append(value)
    return rows


def group_by_corner(values, corners):
    """Values by corner, in the order of corners, leaving out corners with none."""
    groups = {corner: [] for corner in corners}
    for value in values:
        if value.corner not in groups:
            raise DatasheetError(
                f"{value.row}: corner {value.corner} is not in {', '.join(corners)}"
            )
        groups[value.corner].append(value)
    return {corner: group for corner, group in groups.items() if group}


def one_per_corner(values, corners):
    """The single value of a row at each corner, in the order of corners."""
    groups = group_by_corner(values, corners)
    result = []
    for corner in corners:
        found = groups.get(corner, [])
        if len(found) != 1:
            name = values[0].row if values else "row"
            raise DatasheetError(f"{name}: {len(found)} values at {corner}, expected one")
        result.append(found[0])
    return result


def read_figures(path):
    """name = number lines, as ngspice prints them and the post scripts write them."""
    path = Path(path)
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or len(name.split()) != 1:
            raise DatasheetError(f"{path}: line {number}: expected 'name = number'")
        figure = parse_number(text.strip(), f"{path}: line {number}")
        if name in figures and figures[name] != figure:
            raise DatasheetError(f"{path}: '{name}' given twice")
        figures[name] = figure
    if not figures:
        raise DatasheetError(f"{path}: empty file")
    return figures


def read_ports(path):
    figures = read_figures(path)
    missing = [name for name in PORT_ADMITTANCES if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return {name: figures[name] for name in PORT_ADMITTANCES}


def read_records(path, columns, corners):
    """Lines of a records CSV after its # lines; corners and sources checked, the rest numbers."""
    path = Path(path)
    rows = [
        (number, fields)
        for number, fields in enumerate(csv.reader(read_text(path).splitlines()), start=1)
        if fields and not fields[0].startswith("#")
    ]
    if not rows:
        raise DatasheetError(f"{path}: empty file")
    if rows[0][1] != columns:
        raise DatasheetError(f"{path}: header is not {','.join(columns)}")

    records = []
    seen = set()
    for number, fields in rows[1:]:
        where = f"{path}: line {number}"
        if len(fields) != len(columns):
            raise DatasheetError(f"{where}: {len(fields)} fields, header has {len(columns)}")
        record = {}
        for name, text in zip(columns, fields):
            if name == "corner":
                if text not in corners:
                    raise DatasheetError(f"{where}: corner '{text}' is not in {', '.join(corners)}")
                record[name] = text
            elif name == "source":
                if text not in SOURCES:
                    raise DatasheetError(
                        f"{where}: source '{text}' is none of {', '.join(SOURCES)}"
                    )
                record[name] = text
            else:
                record[name] = parse_number(text, where)
        key = tuple(record[name] for name in columns[:-1])
        if key in seen:
            raise DatasheetError(f"{where}: repeats an earlier line")
        seen.add(key)
        records.append(record)
    if not records:
        raise DatasheetError(f"{path}: no data lines")
    return records


def curves(records, x_name, y_name):
    """{corner: {source: (x, y)}} with x rising."""
    result = {}
    for record in records:
        points = result.setdefault(record["corner"], {}).setdefault(record["source"], [])
        points.append((record[x_name], record[y_name]))
    return {
        corner: {source: tuple(zip(*sorted(points))) for source, points in by_source.items()}
        for corner, by_source in result.items()
    }


def check_curves(found, name, corners, transistor_corners):
    """A model curve of two points or more at every corner, and transistor points where asked."""
    for corner in corners:
        by_source = found.get(corner, {})
        if "model" not in by_source or len(by_source["model"][0]) < 2:
            raise DatasheetError(f"{name}: no model curve at {corner}")
    for corner in transistor_corners:
        if "transistor" not in found.get(corner, {}):
            raise DatasheetError(f"{name}: no transistor points at {corner}")


def read_samples(folder, figure, corner=TYPICAL):
    """Per-sample figures from the post.log of each sample folder of a mismatch bench, by sample."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder")
    samples = []
    for entry in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.match(entry.name)
        if not entry.is_dir() or not match or match["corner"] != corner:
            continue
        figures = read_figures(entry / "post.log")
        if figure not in figures:
            raise DatasheetError(f"{entry / 'post.log'}: no {figure}")
        samples.append((int(match["sample"]), figures[figure]))
    if not samples:
        raise DatasheetError(f"{folder}: no {corner}_sample_N folders")
    samples.sort()
    numbers = [sample for sample, _ in samples]
    if numbers != list(range(1, len(numbers) + 1)):
        raise DatasheetError(f"{folder}: samples are not numbered 1 to {len(numbers)}")
    return [value for _, value in samples]


def parse_point(name, corners):
    """Corner, conditions and sample of a run folder, which signoff names after its point (tt_frf_5100000000.0)."""
    longest_first = sorted(corners, key=len, reverse=True)
    corner = next(
        (known for known in longest_first if name == known or name.startswith(known + "_")), None
    )
    if corner is None:
        raise DatasheetError(f"run folder {name}: no known corner first")
    rest = name[len(corner) + 1 :]
    conditions, sample, at = [], None, 0
    while at < len(rest):
        match = POINT_CONDITION.match(rest, at)
        if match is None:
            raise DatasheetError(f"run folder {name}: cannot read '{rest[at:]}'")
        key, number = match.groups()
        if key == "sample" and sample is None and number.isdigit():
            sample = int(number)
        else:
            conditions.append((key, parse_number(number, f"run folder {name}")))
        at = match.end() + 1
    return corner, tuple(conditions), sample


def read_points(folder, figure, corners, unit=""):
    """A figure from the post.log of every run folder of a bench, as Values."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder")
    values = []
    for entry in sorted(path for path in folder.iterdir() if path.is_dir()):
        corner, conditions, sample = parse_point(entry.name, corners)
        figures = read_figures(entry / "post.log")
        if figure not in figures:
            raise DatasheetError(f"{entry / 'post.log'}: no {figure}")
        values.append(
            Value(
                row=figure,
                corner=corner,
                value=figures[figure],
                unit=unit,
                conditions=conditions,
                sample=sample,
            )
        )
    if not values:
        raise DatasheetError(f"{folder}: no run folders")
    return values


def check_sigma(offsets, sigma, samples):
    """The run folders must give the sigma and sample count that values.csv holds."""
    if len(offsets) != samples:
        raise DatasheetError(
            f"{len(offsets)} offset samples in the run folders, values.csv has {samples}"
        )
    found = statistics.stdev(offsets)
    if not math.isclose(found, sigma, rel_tol=1e-6):
        raise DatasheetError(
            f"offset samples give a sigma of {found:.6g}, values.csv has {sigma:.6g}: "
            "the run folders are from another run"
        )


def load_config(path, root=ROOT):
    data = read_toml(path)
    included = read_toml(Path(root) / data["include"]) if "include" in data else {}
    specs = [dict(spec, group="specification") for spec in included.get("spec", [])]
    specs += [dict(spec, group="project") for spec in data.get("spec", [])]
    corners = [corner["name"] for corner in included.get("corner", []) + data.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    for spec in specs:
        missing = [key for key in ("name", "figure", "about") if key not in spec]
        if missing:
            raise DatasheetError(f"{path}: a row has no {', '.join(missing)}")

    cells = data.get("cell", [])
    extracted = [cell["name"] for cell in cells if "layout" in cell]
    library = data.get("library", {}).get("cells", [])
    schematic = [name for name in library if name not in extracted]
    parasitics = next((cell.get("parasitics", "") for cell in cells if "layout" in cell), "")
    return Config(Path(path).stem, corners, specs, extracted, schematic, parasitics)


# an item's status in report.json, and a row's status in table.md, as the datasheet says them
ITEM_STATUSES = {"pass": "met", "fail": "missed", "error": "not measured"}
TABLE_STATUSES = ("met", "missed", "measured", "not measured")
STRETCH = " (stretch)"

# the columns of signoff's own table.md
TABLE_HEADER_SIGNOFF = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def read_report(path):
    """Verdict, the spec check's items by name, and the date of a signoff report.json."""
    try:
        report = json.loads(read_text(path))
        verdict = report["verdict"]
        items = {}
        for item in report["checks"]["spec"]["items"]:
            if item["status"] not in ITEM_STATUSES:
                raise ValueError(f"item {item['name']} has status {item['status']!r}")
            if item["name"] in items:
                raise ValueError(f"item {item['name']} given twice")
            items[item["name"]] = item
    except (ValueError, KeyError, TypeError) as exc:
        raise DatasheetError(f"{path}: not a signoff report ({exc})") from None
    return verdict, items, file_date(path)


def read_table(path):
    """(row text, status) of each line of a spec/table.md, in its order."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    header = [cell.strip() for cell in lines[0].strip().split("|")[1:-1]] if lines else []
    if header != TABLE_HEADER_SIGNOFF:
        raise DatasheetError(f"{path}: header is not | {' | '.join(TABLE_HEADER_SIGNOFF)} |")
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no rows")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        # a row's text escapes its own bars
        cells = re.split(r"(?<!\\)\|", line.strip())[1:-1]
        if len(cells) != len(TABLE_HEADER_SIGNOFF):
            raise DatasheetError(f"{path}: line {number}: {len(cells)} cells, not {len(TABLE_HEADER_SIGNOFF)}")
        about, status = cells[0].strip().replace("\\|", "|"), cells[-1].strip()
        word = status.removesuffix(STRETCH).removesuffix(" on the schematic")
        if word not in TABLE_STATUSES:
            raise DatasheetError(f"{path}: line {number}: unknown status '{status}'")
        rows.append((about, status))
    return rows


def row_statuses(config, items, table, where):
    """Each row's status as signoff gave it: report.json for binding rows, table.md for stretch rows.

    table.md lists the configuration's rows in order, by their about text.
    """
    if [about for about, _ in table] != [spec["about"] for spec in config.specs]:
        raise DatasheetError(f"{where}: table.md does not list the rows of {config.name}.toml in order")
    statuses = {}
    for spec, (_, status) in zip(config.specs, table):
        name = spec["name"]
        if spec.get("stretch"):
            if not status.endswith(STRETCH):
                raise DatasheetError(f"{where}: stretch row {name} is '{status}' in table.md")
            statuses[name] = status.removesuffix(STRETCH) + ", stretch"
            continue
        item = items.get(name)
        if item is None:
            raise DatasheetError(f"{where}: report.json has no item for row {name}")
        text = ITEM_STATUSES[item["status"]]
        statuses[name] = f"{text}, open" if "pending" in item else text
    return statuses


def values_of_rows(config, rows):
    """The values of each row of the configuration; every row has some, and every value a row."""
    names = [spec["name"] for spec in config.specs]
    stray = [name for name in rows if name not in names]
    if stray:
        raise DatasheetError(
            f"{config.name}: values.csv holds rows not in the configuration: {', '.join(stray)}"
        )
    missing = [name for name in names if name not in rows]
    if missing:
        raise DatasheetError(f"{config.name}: no value of row {', '.join(missing)} in values.csv")
    return rows


# picking and checking


def least(values):
    if not values:
        raise DatasheetError("no values")
    return min(values, key=lambda value: value.value)


def greatest(values):
    if not values:
        raise DatasheetError("no values")
    return max(values, key=lambda value: value.value)


def typical(values):
    """The value at tt; for rows run at several frequencies, the one at the band centre."""
    found = [value for value in values if value.corner == TYPICAL and value.sample is None]
    if len(found) > 1:
        found = [value for value in found if dict(value.conditions).get("frf") == BAND_CENTRE_HZ]
    return found[0] if len(found) == 1 else None


# text


def number_text(number):
    if number == int(number) and abs(number) < 1e6:
        return str(int(number))
    return f"{number:#.4g}".rstrip(".")


def ghz_text(hertz):
    text = f"{hertz / 1e9:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def names_text(names):
    return " and ".join([", ".join(names[:-1]), names[-1]]) if len(names) > 1 else "".join(names)


def location(value):
    parts = [value.corner]
    for key, number in value.conditions:
        if key == "frf":
            parts.append(f"{ghz_text(number)} GHz")
        elif key == "vdd":
            parts.append(f"{number:g} V")
        else:
            parts.append(f"{key}={number:g}")
    if value.sample is not None:
        parts.append(f"sample {value.sample}")
    return ", ".join(parts)


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def source_text(config, spec):
    bench, _, figure = spec["figure"].partition(".")
    if bench == "model":
        text = "model"
    elif figure.endswith("_violations"):
        # the rule counts are taken on the drawn GDS, not on a netlist
        text = "drawn core"
    elif config.extracted:
        text = "extracted " + " and ".join(config.extracted)
    else:
        text = "schematic"
    if spec["name"] in ESTIMATES:
        text += ", estimate"
    if spec.get("samples"):
        text += f", {spec['samples']} mismatch samples"
    return text


def spread(values):
    """Least, typical and greatest as table text, saying where if the values differ."""
    low, middle, high = least(values), typical(values), greatest(values)

    def placed(value):
        if low.value == high.value:
            return number_text(value.value)
        return f"{number_text(value.value)} ({location(value)})"

    return placed(low), number_text(middle.value) if middle else "", placed(high)


def row_lines(run):
    lines = []
    for spec in run.config.specs:
        values = run.values[spec["name"]]
        low, middle, high = spread(values)
        lines.append(
            Line(
                description=spec["about"],
                least=low,
                typical=middle,
                greatest=high,
                unit=spec.get("unit", ""),
                limit=limit_text(spec),
                source=source_text(run.config, spec),
                run=f"{run.config.name}.toml, {run.date}",
                status=run.statuses[spec["name"]],
                group=spec["group"],
            )
        )
    return lines


def iip3_lines(records, date):
    lines = []
    for source in SOURCES:
        values = [
            Value(row="iip3", corner=record["corner"], value=record["iip3_dbm"], unit="dBm")
            for record in records
            if record["source"] == source
        ]
        if not values:
            raise DatasheetError(f"iip3.csv: no {source} lines")
        low, middle, high = spread(values)
        lines.append(
            Line(
                description="input third-order intercept point, in available power of each tone",
                least=low,
                typical=middle,
                greatest=high,
                unit="dBm",
                limit="none",
                source="model" if source == "model" else f"transistors, {RECORDS_NETLIST}",
                run=f"make model-records, {date}",
                status="recorded",
                group="records",
            )
        )
    return lines


def at_band_centre(values):
    return [value for value in values if dict(value.conditions) == {"frf": BAND_CENTRE_HZ}]


def sample_values(numbers, row, unit):
    return [
        Value(row=row, corner=TYPICAL, value=number, unit=unit, sample=sample)
        for sample, number in enumerate(numbers, start=1)
    ]


def highest_power(run):
    """Values of the power rows at the corner and supply of the highest power."""
    names = [spec["name"] for spec in run.config.specs if spec["figure"] == POWER_FIGURE]
    return highest_power_values(run.values, names)


def highest_power_values(values, names):
    """Of the named rows' values, those at the corner and supply of the highest power alone."""
    found = []
    for name in names:
        for value in values.get(name, []):
            conditions = dict(value.conditions)
            if (
                value.corner == HIGHEST_POWER_CORNER
                and value.sample is None
                and list(conditions) == ["vdd"]
                and math.isclose(conditions["vdd"], HIGHEST_POWER_VDD)
            ):
                found.append(value)
    return found


def printed_lines(run, lo2_power, lo2_isolation, pins, recorded=None):
    """Lines for figures that the benches print beside the rows, and the highest power.

    recorded is (values, date) of the power run that ``make sensitivity`` makes at
    the highest-power corner and supply, used where no row of the sign-off run has it.
    """
    config = run.config
    source = source_text(config, {"name": "", "figure": ""})
    samples = f"{source}, {len(lo2_power)} mismatch samples"
    when = f"{config.name}.toml, {run.date}"

    def line(description, values, unit, where, status="printed"):
        low, middle, high = spread(values)
        return Line(description, low, middle, high, unit, "none", where, when, status, "printed")

    lines = [
        line(
            "LO power at 2 f_LO reaching the RF source, both source resistors, every mismatch "
            "sample at typical",
            lo2_power,
            "dBm",
            samples,
        ),
        line(
            "LO available power over the LO power at 2 f_LO reaching the RF source",
            lo2_isolation,
            "dB",
            samples,
        ),
        line(
            "conversion gain, IF at the buffer outputs over RF at the rf_p and rf_n pins, "
            "RF 5.0, 5.1 and 5.15 GHz",
            pins,
            "dB",
            source,
        ),
    ]

    description = (
        f"supply power with LO on at {HIGHEST_POWER_CORNER} and {HIGHEST_POWER_VDD:g} V, "
        "the highest, bench reference excluded"
    )
    power = highest_power(run)
    if power:
        rows = names_text(sorted({value.row for value in power}))
        lines.append(line(description, power, "mW", source, f"from row {rows}"))
    elif recorded and recorded[0]:
        values, date = recorded
        low, middle, high = spread(values)
        lines.append(
            Line(description, low, middle, high, "mW", "none", source,
                 f"make sensitivity, {date}", "recorded run", "printed")
        )
    else:
        status = f"not run, no power row at {HIGHEST_POWER_CORNER} and {HIGHEST_POWER_VDD:g} V"
        lines.append(Line(description, "", "", "", "mW", "none", source, when, status, "printed"))
    return lines


def gain_rows(run, pins):
    """Gain from the gates and from the pins at the band centre, a row per corner."""
    corners = run.config.corners
    gates = one_per_corner(at_band_centre(run.values[spec_of(run.config, "gain")["name"]]), corners)
    at_pins = one_per_corner(at_band_centre(pins), corners)
    return [
        [corner, number_text(gate.value), number_text(pin.value)]
        for corner, gate, pin in zip(corners, gates, at_pins)
    ]


def cell(text):
    # a cell that opens with a list marker would become a nested list, and a lone % a transition
    return "\\" + text if text[:1] in "-+*%" else text


def list_table(title, header, rows, widths):
    lines = [
        f".. list-table:: {title}",
        "   :header-rows: 1",
        f"   :widths: {' '.join(map(str, widths))}",
        "",
    ]
    for row in [header] + rows:
        for index, text in enumerate(row):
            marker = "   * -" if index == 0 else "     -"
            lines.append(f"{marker} {cell(text)}" if text else marker)
    return lines + [""]


def s11(conductance, susceptance, reference=REFERENCE_OHMS):
    admittance = complex(conductance, susceptance) * reference
    return (1 - admittance) / (1 + admittance)


def s11_db(reflection):
    magnitude = abs(reflection)
    return 20 * math.log10(magnitude) if magnitude > 0 else -math.inf


def reflection_text(conductance, susceptance, name):
    if conductance <= 0:
        raise DatasheetError(f"{name}: port conductance {conductance:.6g} S is not positive")
    reflection = s11(conductance, susceptance)
    angle = math.degrees(math.atan2(reflection.imag, reflection.real))
    return f"{s11_db(reflection):.1f} dB at {angle:.0f} deg"


def shunt_text(conductance, susceptance, frequency):
    capacitance = susceptance / (2 * math.pi * frequency)
    return f"{1 / conductance:.1f} ohm, {capacitance * 1e15:.0f} fF"


PARASITICS = {"c": "capacitance only", "rc": "resistance and capacitance"}
TABLE_HEADER = ["Row", "Least", "Typical", "Greatest", "Unit", "Limit", "Source", "Run", "Status"]
TABLE_WIDTHS = [30, 12, 7, 12, 5, 8, 12, 10, 7]


def table_text(sheet):
    lines = [".. Generated by make datasheet (scripts/datasheet.py); do not edit.", ""]
    runs = " and ".join(
        f"{run.config.name}.toml of {run.date} (verdict {run.verdict})" for run in sheet.runs
    )
    config = sheet.runs[0].config
    parasitics = PARASITICS.get(config.parasitics, config.parasitics)
    lines.append(
        f"Sign-off runs: {runs}. In both, the {names_text(config.extracted)} is simulated from its "
        f"extracted layout ({parasitics}) and the {names_text(config.schematic)} blocks from their "
        f"schematics. Typical is the value at {TYPICAL}, taken at {ghz_text(BAND_CENTRE_HZ)} GHz "
        "where a row is run at several frequencies. Where the values of a row differ, its least "
        "and greatest name where they were found."
    )
    lines.append("")

    rows = [line for run in sheet.runs for line in row_lines(run)]
    for group, title in (("specification", "Specification rows"), ("project", "Project rows")):
        chosen = [line for line in rows if line.group == group]
        lines += list_table(title, TABLE_HEADER, [table_row(line) for line in chosen], TABLE_WIDTHS)

    if sheet.printed:
        printed = [table_row(line) for line in sheet.printed]
        lines += list_table("Figures printed beside the rows", TABLE_HEADER, printed, TABLE_WIDTHS)
    if sheet.gain_by_corner:
        run = sheet.runs[0]
        title = (
            f"Conversion gain at {ghz_text(BAND_CENTRE_HZ)} GHz by corner, dB "
            f"({run.config.name}.toml, {run.date}, {netlist_text(run.config)})"
        )
        header = ["Corner", "From the transconductor gates", "From the RF pins"]
        lines += list_table(title, header, sheet.gain_by_corner, [10, 20, 20])

    records = [table_row(line) for line in iip3_lines(sheet.iip3, sheet.records_dates["iip3"])]
    lines += list_table("Records", TABLE_HEADER, records, TABLE_WIDTHS)
    return "\n".join(lines)


def table_row(line):
    return [
        line.description,
        line.least,
        line.typical,
        line.greatest,
        line.unit,
        line.limit,
        line.source,
        line.run,
        line.status,
    ]


def match_text(ports, corners, date):
    lines = [".. Generated by make datasheet (scripts/datasheet.py); do not edit.", ""]
    header = [
        "Corner",
        f"RF port S11 at {ghz_text(RF_PORT_HZ)} GHz",
        "RF port shunt",
        f"LO port S11 at {ghz_text(LO_PORT_HZ)} GHz",
        "LO port shunt",
    ]
    rows = []
    for corner in corners:
        port = ports[corner]
        rows.append(
            [
                corner,
                reflection_text(port["grf"], port["brf"], f"{corner} RF"),
                shunt_text(port["grf"], port["brf"], RF_PORT_HZ),
                reflection_text(port["glo"], port["blo"], f"{corner} LO"),
                shunt_text(port["glo"], port["blo"], LO_PORT_HZ),
            ]
        )
    title = (
        f"Input reflection of each side against {REFERENCE_OHMS:g} ohm, small signal, quad at "
        f"its LO crossing (transistors, {RECORDS_NETLIST}, make model-records of {date})"
    )
    return "\n".join(lines + list_table(title, header, rows, [10, 20, 18, 20, 18]))


# plots


def plot_start(title, run):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.set_title(f"{title}\n{run}", fontsize=9)
    axes.grid(True, color="0.9")
    axes.set_axisbelow(True)
    axes.tick_params(labelsize=8)
    return pyplot, figure, axes


def plot_save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)


def colours(corners):
    palette = ["tab:blue", "tab:red", "tab:cyan", "tab:purple", "tab:orange", "tab:green"]
    return {corner: palette[index % len(palette)] for index, corner in enumerate(corners)}


def plot_band(found, corners, limit, date, path):
    pyplot, figure, axes = plot_start(
        "Conversion gain over the band",
        f"lines model, points transistors ({RECORDS_NETLIST}), make model-records of {date}",
    )
    shade = colours(corners)
    axes.axvspan(BAND_GHZ[0], BAND_GHZ[1], color="0.93", label="band")
    for corner in corners:
        frequency, gain = found[corner]["model"]
        axes.plot([hz / 1e9 for hz in frequency], gain, color=shade[corner], label=corner)
        frequency, gain = found[corner]["transistor"]
        axes.plot([hz / 1e9 for hz in frequency], gain, "o", color=shade[corner], markersize=5)
    axes.axhline(limit, color="0.3", linestyle="--", linewidth=1, label=f"limit {limit:g} dB")
    axes.set_xlabel("RF frequency (GHz)", fontsize=9)
    axes.set_ylabel("conversion gain (dB)", fontsize=9)
    axes.legend(fontsize=8, ncols=3, loc="lower center")
    low = min(limit, *(min(found[corner]["model"][1]) for corner in corners))
    axes.set_ylim(low - 2.5, None)
    plot_save(pyplot, figure, path)


def plot_compression(found, corners, date, path):
    pyplot, figure, axes = plot_start(
        "Conversion gain over available RF power",
        f"lines model, points transistors ({RECORDS_NETLIST}), make model-records of {date}",
    )
    shade = colours(corners)
    for corner in corners:
        power, gain = found[corner]["model"]
        axes.plot(power, gain, color=shade[corner], label=corner)
        axes.axhline(gain[0] - 1, color=shade[corner], linestyle=":", linewidth=1)
        if "transistor" in found[corner]:
            power, gain = found[corner]["transistor"]
            axes.plot(power, gain, "o", color=shade[corner], markersize=5)
    label = "1 dB below the model's small-signal gain"
    axes.plot([], [], color="0.3", linestyle=":", linewidth=1, label=label)
    label = f"input P1dB limit, {P1DB_LIMIT_DBM:g} dBm"
    axes.axvline(P1DB_LIMIT_DBM, color="0.3", linestyle="--", linewidth=1, label=label)
    axes.set_xlabel("available RF power, both sides (dBm)", fontsize=9)
    axes.set_ylabel("conversion gain (dB)", fontsize=9)
    axes.legend(fontsize=7, ncols=2, loc="lower left")
    plot_save(pyplot, figure, path)


def plot_noise(values, limit, run, path):
    pyplot, figure, axes = plot_start("SSB noise figure estimate by corner", run)
    names = [value.corner for value in values]
    numbers = [value.value for value in values]
    bars = axes.bar(names, numbers, color="tab:blue", width=0.6)
    axes.bar_label(bars, labels=[f"{number:.2f}" for number in numbers], fontsize=8)
    axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1, label=f"limit {limit:g} dB")
    axes.set_ylabel("SSB noise figure estimate (dB)", fontsize=9)
    axes.set_ylim(0, limit * 1.15)
    axes.legend(fontsize=8, loc="lower right")
    plot_save(pyplot, figure, path)


def plot_offsets(offsets, sigma, limit, run, path):
    title = f"IF offset at {TYPICAL}, {len(offsets)} mismatch samples"
    pyplot, figure, axes = plot_start(title, run)
    low = min(math.floor(min(offsets)), -math.ceil(limit)) - 1
    high = max(math.ceil(max(offsets)), math.ceil(limit)) + 1
    bins = range(low, high + 1)
    counts, _, _ = axes.hist(offsets, bins=bins, color="tab:blue", edgecolor="white")
    axes.set_ylim(0, max(counts) * 1.3 + 0.5)
    mean = statistics.fmean(offsets)
    for edge in (mean - sigma, mean + sigma):
        axes.axvline(edge, color="tab:red", linestyle="--", linewidth=1)
    label = f"mean \u00b1 sigma, sigma {sigma:.2f} mV"
    axes.plot([], [], color="tab:red", linestyle="--", linewidth=1, label=label)
    label = f"limit on sigma, \u00b1{limit:g} mV"
    axes.axvline(-limit, color="0.2", linewidth=1.5, label=label)
    axes.axvline(limit, color="0.2", linewidth=1.5)
    axes.set_xlabel("differential IF offset (mV)", fontsize=9)
    axes.set_ylabel("samples", fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    plot_save(pyplot, figure, path)


# run


def inputs(signoff, records, corners):
    needed = []
    for name in CONFIGS:
        for part in ("spec/values.csv", "spec/table.md", "report.json"):
            needed.append((signoff / name / part, f"signoff run signoff/{name}.toml"))
    first = CONFIGS[0]
    for bench in (OFFSET_ROW, ISOLATION_BENCH, CONVERSION_BENCH):
        needed.append((signoff / first / "spec" / bench, f"signoff run signoff/{first}.toml"))
    for name in ("compression.csv", "band.csv", "iip3.csv"):
        needed.append((records / name, "make model-records"))
    for corner in corners:
        needed.append((records / corner / "ports.txt", "make model-records"))
    missing = [f"{path} (from {maker})" for path, maker in needed if not path.exists()]
    if missing:
        raise DatasheetError("missing input: " + "; ".join(missing))


def recorded_power(sensitivity, config):
    """Power values and date of the highest-power run of make sensitivity, or None."""
    path = sensitivity / HIGHEST_POWER_RUN / "spec" / "values.csv"
    if not path.exists():
        return None
    names = [spec["name"] for spec in config.specs if spec["figure"] == POWER_FIGURE]
    values = highest_power_values(group_by_row(read_values(path, config.corners)), names)
    return values, file_date(path)


def gather(signoff, records, sensitivity=ROOT / "build" / "sensitivity"):
    configs = [load_config(ROOT / "signoff" / f"{name}.toml") for name in CONFIGS]
    corners = configs[0].corners
    inputs(signoff, records, corners)

    runs = []
    for config in configs:
        values = read_values(signoff / config.name / "spec" / "values.csv", config.corners)
        values = values_of_rows(config, group_by_row(values))
        folder = signoff / config.name
        verdict, items, date = read_report(folder / "report.json")
        table = read_table(folder / "spec" / "table.md")
        statuses = row_statuses(config, items, table, folder)
        runs.append(Run(config, values, verdict, statuses, date))

    offset = spec_of(configs[0], OFFSET_ROW)
    bench, _, figure = offset["figure"].partition(".")
    folder = signoff / configs[0].name / "spec"
    offsets = read_samples(folder / bench, figure)
    (sigma,) = one_per_corner(runs[0].values[OFFSET_ROW], [TYPICAL])
    check_sigma(offsets, sigma.value, offset["samples"])

    # figures printed beside the rows
    lo2_power = read_samples(folder / ISOLATION_BENCH, "p_lo2_dbm")
    lo2_isolation = read_samples(folder / ISOLATION_BENCH, "lo2_rf_isolation_db")
    samples = spec_of(configs[0], ISOLATION_BENCH).get("samples")
    if len(lo2_power) != samples:
        raise DatasheetError(
            f"{len(lo2_power)} isolation samples in the run folders, the row asks {samples}"
        )
    pins = read_points(folder / CONVERSION_BENCH, "gain_pins_db", corners, "dB")
    pins = [value for value in pins if [key for key, _ in value.conditions] == ["frf"]]
    printed = printed_lines(
        runs[0],
        sample_values(lo2_power, "p_lo2_dbm", "dBm"),
        sample_values(lo2_isolation, "lo2_rf_isolation_db", "dB"),
        pins,
        recorded_power(sensitivity, configs[0]),
    )

    band = read_records(records / "band.csv", BAND_COLUMNS, corners)
    compression = read_records(records / "compression.csv", COMPRESSION_COLUMNS, corners)
    iip3 = read_records(records / "iip3.csv", IIP3_COLUMNS, corners)
    ports = {corner: read_ports(records / corner / "ports.txt") for corner in corners}
    dates = {
        "band": file_date(records / "band.csv"),
        "compression": file_date(records / "compression.csv"),
        "iip3": file_date(records / "iip3.csv"),
        "ports": max(file_date(records / corner / "ports.txt") for corner in corners),
    }
    by_corner = gain_rows(runs[0], pins)
    return Sheet(runs, band, compression, iip3, ports, offsets, dates, printed, by_corner)


def spec_of(config, name):
    for spec in config.specs:
        if spec["name"] == name:
            return spec
    raise DatasheetError(f"{config.name}: no row {name}")


def netlist_text(config):
    return f"{names_text(config.extracted)} extracted" if config.extracted else "schematic"


def write_plots(sheet, folder):
    folder.mkdir(parents=True, exist_ok=True)
    run = sheet.runs[0]
    config = run.config
    corners = config.corners
    signoff_run = f"sign-off run of {config.name}.toml, {run.date}, {netlist_text(config)}"

    band = curves(sheet.band, "frf_hz", "gain_db")
    check_curves(band, "band.csv", corners, corners)
    limit = spec_of(config, "gain")["min"]
    plot_band(band, corners, limit, sheet.records_dates["band"], folder / "gain_vs_frequency.png")

    # the transistor points of the compression are taken at a few corners only
    compression = curves(sheet.compression, "prf_dbm", "gain_db")
    check_curves(compression, "compression.csv", corners, [TYPICAL])
    date = sheet.records_dates["compression"]
    plot_compression(compression, corners, date, folder / "gain_vs_power.png")

    noise = one_per_corner(run.values["nf"], corners)
    limit = spec_of(config, "nf")["max"]
    plot_noise(noise, limit, signoff_run, folder / "noise_by_corner.png")

    (sigma,) = one_per_corner(run.values[OFFSET_ROW], [TYPICAL])
    limit = spec_of(config, OFFSET_ROW)["max"]
    plot_offsets(sheet.offsets, sigma.value, limit, signoff_run, folder / "offset_histogram.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--records", type=Path, default=ROOT / "build" / "records")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    parser.add_argument("--sensitivity", type=Path, default=ROOT / "build" / "sensitivity")
    args = parser.parse_args(argv)
    try:
        sheet = gather(args.signoff, args.records, args.sensitivity)
        table = table_text(sheet)
        match = match_text(sheet.ports, sheet.runs[0].config.corners, sheet.records_dates["ports"])
        write_plots(sheet, args.doc / "datasheet")
        (args.doc / "datasheet_table.rst").write_text(table + "\n")
        (args.doc / "datasheet_match.rst").write_text(match + "\n")
    except ImportError as exc:
        print(f"datasheet: error: {exc} (pip install -r requirements.txt)", file=sys.stderr)
        return 1
    except (DatasheetError, OSError) as exc:
        print(f"datasheet: error: {exc}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote the plots in {args.doc / 'datasheet'} and the tables in {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
