#!/usr/bin/env python3
"""Datasheet table of the specification rows, from spec/values.csv of a signoff run."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")
HEADER = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    pass



def project_path(path):
    """A run folder as the project names it, from its build folder on, so no machine path is written."""
    parts = Path(path).resolve().parts
    if "build" in parts:
        return str(Path(*parts[parts.index("build"):]))
    return Path(path).name

def read_rows(config, root=None):
    """The [[spec]] rows of a configuration, the included files' rows first, in file order.

    Included paths are taken from root, the project's folder (by default the working folder).
    """
    config = Path(config)
    root = Path.cwd() if root is None else Path(root)
    if not config.is_file():
        raise TableError(f"{config} is missing")
    try:
        settings = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{config}: {error}") from None

    rows = []
    include = settings.get("include")
    if include:
        for path in [include] if isinstance(include, str) else include:
            rows += read_rows(root / path, root)
    for row in settings.get("spec", []):
        if "name" not in row:
            raise TableError(f"{config}: a [[spec]] row has no name")
        rows.append(row)

    names = [row["name"] for row in rows]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise TableError(f"{config}: rows {', '.join(repeated)} are given twice")
    return rows


def read_values(path, rows):
    """Values of spec/values.csv by row name and corner, each as (value, netlist kind)."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    units = {row["name"]: row.get("unit", "") for row in rows}
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != HEADER:
            raise TableError(f"{path}: the first line must be {','.join(HEADER)}")
        for fields in reader:
            line = reader.line_num
            if len(fields) != len(HEADER):
                raise TableError(f"{path}:{line}: {len(fields)} fields, expected {len(HEADER)}")
            name, where, text, unit, netlist = (field.strip() for field in fields)
            if name not in units:
                raise TableError(f"{path}:{line}: row {name!r} is not in the configuration")
            corner = where.replace(",", " ").split(" ")[0]
            if corner not in CORNERS:
                raise TableError(f"{path}:{line}: {where!r} names no corner of {', '.join(CORNERS)}")
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}:{line}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{line}: value {text} is not finite")
            if unit != units[name]:
                raise TableError(f"{path}:{line}: unit {unit!r}, the configuration gives {units[name]!r}")
            if not netlist:
                raise TableError(f"{path}:{line}: no netlist kind")
            values.setdefault(name, {}).setdefault(corner, []).append((value, netlist))
    return values


def worst(row, values):
    """The value nearest to failing its limit, or to the wrong side of it; None for a row with no limit."""
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return None

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(values, key=margin)


def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        text = "none"
    return text + (", stretch" if row.get("stretch") else "")


def corner_text(row, corner, found):
    if corner not in row.get("corners", CORNERS):
        return "not required"
    if not found:
        return "not measured"
    figures = [value for value, _ in found]
    picked = worst(row, figures)
    if picked is None:
        least, greatest = min(figures), max(figures)
        return number(least) if least == greatest else f"{number(least)} to {number(greatest)}"
    return number(picked)


def table_lines(rows, values, run, config):
    lines = [
        f".. generated by python/datasheet_table.py from the signoff run folder {project_path(run)}",
        f".. (its spec/values.csv, with the rows and limits of {config}); do not edit",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    heading = ["Row", "Description", "Limit", "Unit", *CORNERS, "Source"]
    cells = [heading]
    for row in rows:
        found = values.get(row["name"], {})
        kinds = []
        for corner in CORNERS:
            for _, kind in found.get(corner, []):
                if kind not in kinds:
                    kinds.append(kind)
        cells.append(
            [
                f"``{row['name']}``",
                row.get("about", ""),
                limit_text(row),
                row.get("unit", ""),
                *(corner_text(row, corner, found.get(corner)) for corner in CORNERS),
                ", ".join(kinds) if kinds else "none",
            ]
        )
    for line in cells:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="output folder of signoff run or signoff sim")
    parser.add_argument("--config", default="signoff/dacsmoothingfilter.toml")
    parser.add_argument("--out", default="doc/datasheet_table.rst")
    options = parser.parse_args(arguments)

    try:
        rows = read_rows(options.config)
        if not rows:
            raise TableError(f"{options.config} holds no [[spec]] rows")
        values = read_values(Path(options.run) / "spec" / "values.csv", rows)
    except (TableError, OSError, UnicodeDecodeError, csv.Error) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text("\n".join(table_lines(rows, values, options.run, options.config)) + "\n")
    print(f"datasheet_table: wrote {options.out}, {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
