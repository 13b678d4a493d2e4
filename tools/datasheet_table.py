#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_table.py  electrical table of the datasheet from a run
# ------------------------------------------------------------------------------
"""Writes the datasheet's electrical table from the values.csv and the
configuration of one whole `signoff run`. Each row is the worst of its
values at each corner, over temperatures and mismatch samples, against the
row's own limit."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SOURCES = {
    "model": "model, from block runs",
    "seq": "RTL in Icarus",
    "seqreset": "RTL in Icarus",
    "flow": "routed sequencer",
    "loop": "extracted core",
    "core": "extracted core",
}
TRANSISTORS = "extracted core, other blocks schematic"


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_rows(paths):
    """Spec rows in file order from the configuration and what it includes."""
    rows = []
    seen = set()

    def visit(path):
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError("can't read %s: %s" % (path, error))
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            visit(name)
        rows.extend(data.get("spec", []))

    for path in paths:
        visit(path)
    if not rows:
        raise TableError("no [[spec]] rows found")
    return rows


def read_values(path):
    """Values by row and corner, as lists of floats."""
    values = {}
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise TableError("can't read %s: %s" % (path, error))
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise TableError("%s has no row,where,value header" % path)
        for number, line in enumerate(reader, start=2):
            if len(line) < 3:
                raise TableError("%s line %d: too few fields" % (path, number))
            row, where, text = line[0], line[1], line[2]
            corner = where.replace(",", " ").split()[0] if where.strip() else ""
            if corner not in CORNERS:
                raise TableError("%s line %d: unknown corner in %r" % (path, number, where))
            try:
                value = float(text)
            except ValueError:
                raise TableError("%s line %d: value %r is not a number" % (path, number, text))
            values.setdefault(row, {}).setdefault(corner, []).append(value)
    return values


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def worst(row, numbers):
    """Lowest value for a row with a minimum, otherwise the highest."""
    if not numbers:
        raise TableError("row %s has no value" % row["name"])
    return min(numbers) if "min" in row and "max" not in row else max(numbers)


def limit_text(row):
    unit = " " + row["unit"] if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(">= %g%s" % (row["min"], unit))
    if "max" in row:
        parts.append("<= %g%s" % (row["max"], unit))
    text = ", ".join(parts) if parts else "reported"
    if row.get("stretch") and parts:
        text += " (stretch)"
    return text


def met(row, value):
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def table(rows, values):
    lines = []
    misses = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        by_corner = values.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            if corner in by_corner:
                value = worst(row, by_corner[corner])
                cells.append("%.4g" % value)
                if not met(row, value) and not row.get("stretch"):
                    misses.append((row["name"], corner, value))
            else:
                cells.append("")
        if not any(cells):
            cells[0] = "not measured"
            misses.append((row["name"], "", None))
        lines.append([row.get("about", row["name"]), limit_text(row)] + cells
                     + [SOURCES.get(bench, TRANSISTORS)])
    return lines, misses


def list_table(lines, title):
    out = [".. list-table:: %s" % title, "   :header-rows: 1", "   :widths: 34 12 8 8 8 8 22", ""]
    header = ["Row", "Limit"] + CORNERS + ["Source"]
    for line in [header] + lines:
        out.append("   * - " + (line[0] or " "))
        out.extend("     - " + (cell or " ") for cell in line[1:])
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", required=True, help="values.csv of the run")
    parser.add_argument("--config", required=True, nargs="+", help="configuration files")
    parser.add_argument("--run", required=True, help="name of the run, for the caption")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        rows = read_rows(args.config)
        values = read_values(args.values)
        lines, misses = table(rows, values)
    except TableError as error:
        print("datasheet_table: %s" % error, file=sys.stderr)
        return 1

    text = [".. Generated by tools/datasheet_table.py from %s; do not edit." % args.values, ""]
    text += list_table(lines, "Electrical characteristics, %s" % args.run)
    text += ["", "Binding and project rows missed in this run:", ""]
    if misses:
        for name, corner, value in misses:
            text.append("- ``%s``%s" % (name, " at %s, %.4g" % (corner, value) if value is not None
                                       else ", not measured"))
    else:
        text.append("- none")
    Path(args.out).write_text("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
