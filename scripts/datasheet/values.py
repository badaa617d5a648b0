"""Figures of a signoff run's spec/values.csv, and their spread over the corners."""

import csv
import io
import math
from dataclasses import dataclass, field
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]


class ValuesError(Exception):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    settings: dict = field(hash=False)
    note: str
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Spread:
    least: Value
    typical: Value | None
    greatest: Value


def setting(text):
    """A condition's value in one spelling, so that full_range=1 and full_range=1.0 match."""
    try:
        number = float(text)
    except ValueError:
        return str(text)
    return format(number, "g")


def picofarads(text):
    """A load such as 10p or 2.2e-12 in pF."""
    prefixes = {"f": 1e-3, "p": 1.0, "n": 1e3}
    number, prefix = (text[:-1], text[-1]) if text and text[-1] in prefixes else (text, None)
    try:
        return float(number) * (prefixes[prefix] if prefix else 1e12)
    except ValueError:
        raise ValuesError(f"load {text!r} is not a capacitance") from None


# "tt cload=10p full_range=1" or "tt full_range=0 temp=27, sigma/mean of 40 samples"
def parse_where(where):
    conditions, _, note = where.partition(",")
    fields = conditions.split()
    if not fields or "=" in fields[0]:
        raise ValuesError(f"no corner in {where!r}")

    settings = {}
    for item in fields[1:]:
        name, equals, value = item.partition("=")
        if not (name and equals and value):
            raise ValuesError(f"garbled condition {item!r} in {where!r}")
        settings[name] = setting(value)
    return fields[0], settings, note.strip()


def parse_values(text, source="values.csv"):
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != COLUMNS:
        raise ValuesError(f"{source}: header is {header}, expected {','.join(COLUMNS)}")

    values = []
    for record in reader:
        line = reader.line_num
        if not record:
            continue
        if len(record) != len(COLUMNS):
            raise ValuesError(f"{source} line {line}: {len(record)} fields, expected {len(COLUMNS)}")
        row, where, text_value, unit, netlist = record
        try:
            number = float(text_value)
        except ValueError:
            raise ValuesError(f"{source} line {line}: value {text_value!r} of row {row} is not a number")
        if not math.isfinite(number):
            raise ValuesError(f"{source} line {line}: value {text_value!r} of row {row} is not finite")
        if not row or not unit:
            raise ValuesError(f"{source} line {line}: row or unit is empty")
        corner, settings, note = parse_where(where)
        values.append(Value(row, corner, settings, note, number, unit, netlist))

    if not values:
        raise ValuesError(f"{source}: no values")
    return values


def read_values(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValuesError(f"{path}: {error.strerror}; it is written by a whole "
                          f"`signoff run signoff/lepcurve.toml`") from None
    return parse_values(text, str(path))


def select(values, row, where=None, corner=None):
    wanted = {name: setting(value) for name, value in (where or {}).items()}
    return [value for value in values
            if value.row == row
            and (corner is None or value.corner == corner)
            and all(value.settings.get(name) == text for name, text in wanted.items())]


def describe(row, where, corner=None):
    conditions = [f"{name}={value}" for name, value in (where or {}).items()]
    if corner:
        conditions.insert(0, corner)
    return f"row {row}" + (f" at {' '.join(conditions)}" if conditions else "")


def spread(values, row, where=None, unit=None, typical_corner="tt", typical_row=None,
           typical_where=None, with_typical=True):
    """Least and greatest value of a row over every corner and condition that
    matches where, and its one value at the typical corner."""
    chosen = select(values, row, where)
    if not chosen:
        raise ValuesError(f"{describe(row, where)}: no value in values.csv")
    if unit is not None:
        units = {value.unit for value in chosen}
        if units != {unit}:
            raise ValuesError(f"{describe(row, where)}: unit {', '.join(sorted(units))}, expected {unit}")

    least = min(chosen, key=lambda value: value.value)
    greatest = max(chosen, key=lambda value: value.value)
    if not with_typical:
        return Spread(least, None, greatest)

    typical_row = typical_row or row
    conditions = dict(where or {}, **(typical_where or {}))
    typical = select(values, typical_row, conditions, corner=typical_corner)
    if len(typical) != 1:
        found = "no value" if not typical else f"{len(typical)} values"
        raise ValuesError(f"{describe(typical_row, conditions, typical_corner)}: {found} for the typical figure, "
                          f"expected exactly one")
    if unit is not None and typical[0].unit != unit:
        raise ValuesError(f"{describe(typical_row, conditions, typical_corner)}: unit {typical[0].unit}, expected {unit}")
    # A typical figure from a row of its own (tc_typ at 3.3 V beside tc_corners
    # at 1.7 and 3.6 V) may lie outside the corners' spread; min and max take it
    # in, so that min <= typ <= max.
    least = min(least, typical[0], key=lambda value: value.value)
    greatest = max(greatest, typical[0], key=lambda value: value.value)
    return Spread(least, typical[0], greatest)
