"""Writes doc/datasheet.rst from a whole signoff run's values, the datasheet runs and the plots.

    generate.py [--draft] VALUES_CSV CONFIG RUNS_FOLDER OUT.rst

Any missing figure or plot fails it. A draft (make datasheet-draft, into
build/datasheet/) prints them as missing instead, for a look at the sheet
while rows are still being built.
"""

import json
import string
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from values import ValuesError, read_values, setting, spread

HERE = Path(__file__).resolve().parent
DOC = HERE.parent.parent / "doc"
FIGURES = HERE / "figures.toml"
TEMPLATE = HERE / "datasheet.rst.in"

FIGURE_KEYS = {"table", "parameter", "conditions", "row", "where", "typical", "typical_row", "unit",
               "scale", "shown_unit", "show", "netlist"}
PLOT_KEYS = {"file", "caption", "runs", "netlist"}
COLUMNS = ("min", "typ", "max")
TABLES = ("electrical", "design", "logic")
RANGE_NAMES = {"0": "0.3 V range", "1": "0.6 V range"}


class SheetError(Exception):
    pass


@dataclass
class Line:
    figure: dict
    least: object
    typical: object
    greatest: object
    missing: str = ""


def load_figures(path=FIGURES):
    try:
        sheet = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SheetError(f"{path}: {error}") from None

    for index, figure in enumerate(sheet.get("figure", [])):
        unknown = set(figure) - FIGURE_KEYS
        missing = {"table", "parameter", "row", "unit"} - set(figure)
        if unknown or missing:
            raise SheetError(f"{path}: figure {index + 1} ({figure.get('parameter', '?')}): "
                             f"unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
        if figure["table"] not in TABLES or not set(figure.get("show", COLUMNS)) <= set(COLUMNS):
            raise SheetError(f"{path}: figure {figure['parameter']}: table or show not understood")
    for plot in sheet.get("plot", []):
        if set(plot) - PLOT_KEYS or "file" not in plot:
            raise SheetError(f"{path}: plot {plot.get('file', '?')}: keys {sorted(plot)}")
    return sheet


# table

def measure(sheet, values, draft=False):
    """Every line of the tables, or all the reasons why some can't be filled."""
    lines, problems = [], []
    for figure in sheet.get("figure", []):
        show = figure.get("show", COLUMNS)
        try:
            result = spread(values, figure["row"], figure.get("where"), unit=figure["unit"],
                            typical_corner=sheet.get("typical_corner", "tt"),
                            typical_row=figure.get("typical_row"), typical_where=figure.get("typical"),
                            with_typical="typ" in show)
        except ValuesError as error:
            problems.append(f"{figure['parameter']}: {error}")
            if draft:
                lines.append(Line(figure, None, None, None, missing=str(error)))
            continue
        lines.append(Line(figure, result.least, result.typical, result.greatest))
    if problems and not draft:
        raise SheetError("\n".join(problems))
    return lines


def number(value, figure, decimals):
    shown = value * figure.get("scale", 1)
    unit = figure.get("shown_unit", figure["unit"])
    return f"{shown:.{decimals.get(unit, 3)}f}"


def place(value, figure):
    """Corner and the conditions that the figure's own filter leaves open, in words."""
    fixed = {name: setting(text) for name, text in figure.get("where", {}).items()}
    words = [value.corner]
    for name, text in value.settings.items():
        if fixed.get(name) == text:
            continue
        if name == "vdd":
            words.append(f"{text} V")
        elif name == "temp":
            words.append(f"{text} C")
        elif name == "cload":
            words.append(f"{text[:-1]} pF" if text.endswith("p") else text)
        elif name == "full_range":
            words.append(RANGE_NAMES.get(text, f"full_range={text}"))
        else:
            words.append(f"{name}={text}")
    return " ".join(words)


def run_cell(line):
    figure = line.figure
    show = figure.get("show", COLUMNS)
    parts = []
    def other(value):
        return f" ({value.row})" if value.row != figure["row"] else ""

    if "min" in show:
        parts.append(f"min {place(line.least, figure)}{other(line.least)}")
    if "typ" in show:
        parts.append(f"typ {place(line.typical, figure)}{other(line.typical)}")
    if "max" in show:
        parts.append(f"max {place(line.greatest, figure)}{other(line.greatest)}")
    return f"{figure['row']}: " + ", ".join(parts)


def table_rows(lines, sheet, table):
    decimals = sheet.get("decimals", {})
    rows = []
    for line in lines:
        figure = line.figure
        if figure["table"] != table:
            continue
        show = figure.get("show", COLUMNS)
        cells = {"min": line.least, "typ": line.typical, "max": line.greatest}
        if line.missing:
            shown = ["**missing**" if column in show else "" for column in COLUMNS]
        else:
            shown = [number(cells[column].value, figure, decimals) if column in show else "" for column in COLUMNS]
        rows.append([figure["parameter"], figure.get("conditions", ""), *shown,
                     figure.get("shown_unit", figure["unit"]),
                     figure.get("netlist", sheet.get("netlist", "")),
                     line.missing or run_cell(line)])
    return rows


def list_table(header, rows, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        text.append(f"   * - {row[0]}")
        text.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(text)


# the run and its settings

def check_run(values_path, sheet):
    """The values must come from a whole run, on the extracted core where the sheet says so."""
    folder = Path(values_path).parent.parent
    try:
        report = json.loads((folder / "report.json").read_text())
    except (OSError, json.JSONDecodeError):
        raise SheetError(f"{folder}/report.json is missing or garbled; the values must come from a "
                         f"whole `signoff run`, not from signoff sim") from None
    if report.get("verdict") not in ("PASS", "OPEN", "FAIL"):
        raise SheetError(f"{folder}: the run's verdict is {report.get('verdict')}, not a whole run")

    netlists = {figure.get("netlist", sheet.get("netlist", "")) for figure in sheet["figure"]}
    if any("extracted core" in netlist for netlist in netlists):
        core = folder / "netlists" / "core.spice"
        try:
            first = core.read_text().splitlines()[0]
        except (OSError, IndexError):
            raise SheetError(f"{core} is missing, so the run's core netlist is unknown") from None
        if "extracted" not in first:
            raise SheetError(f"{core} is not the extracted core: {first}")
    return report


def load_config(path, seen=None):
    seen = seen or set()
    path = Path(path)
    if path in seen:
        raise SheetError(f"{path} includes itself")
    seen.add(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SheetError(f"{path}: {error}") from None
    corners = []
    if "include" in config:
        corners += load_config(config["include"], seen)
    return corners + config.get("corner", [])


def corner_rows(corners):
    rows = []
    for corner in corners:
        passives = corner.get("res", "typical")
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives])
    return rows


# plots

def read_command(runs, name):
    path = Path(runs) / name / "command"
    try:
        command = path.read_text().strip()
    except OSError:
        raise SheetError(f"{path} is missing: the datasheet run {name} has not been made") from None
    if not command.startswith("signoff sim "):
        raise SheetError(f"{path}: not a signoff sim command")
    return command


def figure_blocks(sheet, runs, folder, draft=False):
    blocks, problems = [], []
    for plot in sheet.get("plot", []):
        try:
            if not (Path(folder) / plot["file"]).is_file():
                raise SheetError(f"plot {plot['file']} is missing")
            commands = [read_command(runs, name) for name in plot.get("runs", [])]
        except SheetError as error:
            problems.append(str(error))
            if draft:
                blocks.append(f"**Missing plot** {plot['file']}: {error}")
            continue
        caption = plot["caption"]
        if plot.get("netlist"):
            caption += f" Netlist: {plot['netlist']}."
        if commands:
            caption += " Run: " + " and ".join(f"``{command}``" for command in commands) + "."
        blocks.append(f".. figure:: {plot['file']}\n\n   {caption}")
    if problems and not draft:
        raise SheetError("\n".join(problems))
    return "\n\n".join(blocks)


def main(values_path, config_path, runs, target, draft=False):
    sheet = load_figures()
    values = read_values(values_path)
    report = check_run(values_path, sheet)

    # every missing figure and plot is reported, not only the first
    problems = []
    try:
        lines = measure(sheet, values, draft)
    except SheetError as error:
        problems.append(str(error))
    try:
        plots = figure_blocks(sheet, runs, DOC, draft)
    except SheetError as error:
        problems.append(str(error))
    if problems:
        raise SheetError("\n".join(problems))
    missing = sum(bool(line.missing) for line in lines) + plots.count("**Missing plot**")

    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Netlist", "Run"]
    widths = [18, 22, 6, 6, 6, 6, 14, 22]
    command = f"signoff run {config_path}"
    text = string.Template(TEMPLATE.read_text()).substitute(
        generated=(f".. generated by make {'datasheet-draft' if draft else 'datasheet'} "
                   f"(scripts/datasheet/generate.py) from {values_path}, the runs in {runs} and the plots; "
                   f"do not edit" + (f"\n\n**Draft: {missing} figures and plots are missing.**" if draft else "")),
        command=command,
        verdict=report["verdict"],
        version=report.get("version", "unknown"),
        corners=list_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors"],
                           corner_rows(load_config(config_path)), [14, 10, 10, 14, 20]),
        electrical=list_table(header, table_rows(lines, sheet, "electrical"), widths),
        design=list_table(header, table_rows(lines, sheet, "design"), widths),
        logic=list_table(header, table_rows(lines, sheet, "logic"), widths),
        plots=plots)
    Path(target).write_text(text)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    draft = arguments[:1] == ["--draft"]
    if draft:
        arguments = arguments[1:]
    if len(arguments) != 4:
        sys.exit(__doc__.strip())
    try:
        main(*arguments, draft=draft)
    except (SheetError, ValuesError) as error:
        sys.exit(f"make datasheet: the datasheet can't be written from {arguments[0]} and {arguments[2]}:\n{error}")
