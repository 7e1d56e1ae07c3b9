import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """Any input or window problem that stops a figure from being computed."""


class Table:
    """Waveform table from ngspice wrdata: a time column and named signals."""

    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = list(names)
        self.data = data

    @property
    def time(self):
        return self.data[:, 0]

    def column(self, name):
        if name not in self.names:
            raise MeasurementError(
                f"{self.path.name}: missing column '{name}' "
                f"(has {', '.join(self.names)})"
            )
        return self.data[:, self.names.index(name)]


class Tones(dict):
    """Run settings from tones.txt; a missing key raises MeasurementError."""

    def __init__(self, path, values):
        super().__init__(values)
        self.path = Path(path)

    def __missing__(self, key):
        raise MeasurementError(f"{self.path.name}: missing value '{key}'")


def _read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasurementError(f"{path}: cannot read ({exc})") from None


def read_columns(path, first, least_rows=1):
    """Rows of a wrdata table whose first column is named first, as (names, data, line numbers)."""
    path = Path(path)
    lines = [
        (number, line.split())
        for number, line in enumerate(_read_text(path).splitlines(), start=1)
        if line.strip()
    ]
    if not lines:
        raise MeasurementError(f"{path.name}: empty file")

    # header
    header_line, names = lines[0]
    if names[0] != first:
        raise MeasurementError(
            f"{path.name}: line {header_line}: header must start with '{first}', "
            f"found '{names[0]}'"
        )
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path.name}: repeated column name in header")
    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path.name}: no data rows")
    if len(rows) < least_rows:
        raise MeasurementError(f"{path.name}: fewer than {least_rows} data rows")

    # rows
    data = np.empty((len(rows), len(names)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path.name}: line {number}: {len(fields)} fields, "
                f"header has {len(names)}"
            )
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(
                f"{path.name}: line {number}: not a number in '{' '.join(fields)}'"
            ) from None

    # values
    bad = ~np.isfinite(data)
    if bad.any():
        row, col = np.argwhere(bad)[0]
        raise MeasurementError(
            f"{path.name}: line {rows[row][0]}: non-finite value in column "
            f"'{names[col]}'"
        )
    return names, data, [number for number, _ in rows]


def read_table(path):
    path = Path(path)
    names, data, numbers = read_columns(path, "time")
    steps = np.diff(data[:, 0])
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(
            f"{path.name}: line {numbers[row]}: time does not increase"
        )
    return Table(path, names, data)


def read_tones(path):
    path = Path(path)
    values = {}
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name or len(name.split()) != 1 or not math.isfinite(value):
            raise MeasurementError(
                f"{path.name}: line {number}: expected 'name = number', "
                f"found '{line.strip()}'"
            )
        if name in values and values[name] != value:
            raise MeasurementError(f"{path.name}: '{name}' given twice")
        values[name] = value
    if not values:
        raise MeasurementError(f"{path.name}: empty file")
    return Tones(path, values)
