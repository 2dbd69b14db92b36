#!/usr/bin/env python3
"""Results table, schematic against extracted core"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]

# Rows whose bench takes them at one operating point only, named beside the row
CONDITIONS = {"drift": "3.3 V, 1 mA"}


class TableError(Exception):
    pass


def load_rows(config):
    """Rows of a configuration and its includes, in order: name, limit bounds and unit."""
    rows = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop(0)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from error
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            pending.append(Path(name))
        for spec in data.get("spec", []):
            rows[spec["name"]] = {"min": spec.get("min"), "max": spec.get("max"), "unit": spec.get("unit", "")}
    return rows


def read_values(path, values=None):
    """Values of one run's values.csv, by row: a list of (where, value), added to values if given."""
    values = {} if values is None else values
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != COLUMNS:
                raise TableError(f"{path}: expected the header {','.join(COLUMNS)}, read {header}")
            for number, fields in enumerate(reader, start=2):
                if len(fields) != len(COLUMNS):
                    raise TableError(f"{path} line {number}: expected {len(COLUMNS)} fields, read {len(fields)}")
                try:
                    value = float(fields[2])
                except ValueError as error:
                    raise TableError(f"{path} line {number}: value {fields[2]!r} is not a number") from error
                values.setdefault(fields[0], []).append((fields[1], value))
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    return values


def margin(bounds, value):
    """Distance inside the nearer bound; negative when the value misses it."""
    margins = []
    if bounds["max"] is not None:
        margins.append(bounds["max"] - value)
    if bounds["min"] is not None:
        margins.append(value - bounds["min"])
    if not margins:
        raise TableError("a row without a bound has no worst value")
    return min(margins)


def worst(bounds, entries):
    """The entry nearest to missing its limit, or None when the row did not run."""
    if not entries:
        return None
    return min(entries, key=lambda entry: margin(bounds, entry[1]))


def limit_text(bounds):
    unit = f" {bounds['unit']}" if bounds["unit"] else ""
    if bounds["min"] is not None and bounds["max"] is not None:
        return f"{bounds['min']:g} to {bounds['max']:g}{unit}"
    if bounds["max"] is not None:
        return f"at most {bounds['max']:g}{unit}"
    return f"at least {bounds['min']:g}{unit}"


def cell_text(entry):
    if entry is None:
        return "not run"
    where, value = entry
    return f"{value:.4g} ({where})"


def table(rows, schematic, extracted):
    lines = ["| Row | Limit | Schematic | Core extracted |", "|---|---|---|---|"]
    for name, bounds in rows.items():
        if bounds["min"] is None and bounds["max"] is None:
            continue
        left = worst(bounds, schematic.get(name, []))
        right = worst(bounds, extracted.get(name, []))
        label = f"{name} ({CONDITIONS[name]})" if name in CONDITIONS else name
        lines.append(f"| {label} | {limit_text(bounds)} | {cell_text(left)} | {cell_text(right)} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("--schematic", nargs="+", required=True, help="values.csv of the schematic runs")
    parser.add_argument("--extracted", nargs="+", required=True, help="values.csv of the core-extracted runs")
    args = parser.parse_args()
    try:
        rows = load_rows(args.config)
        print(f"results_table: {len(rows)} rows from {args.config}", file=sys.stderr)
        schematic, extracted = {}, {}
        for path in args.schematic:
            read_values(path, schematic)
        for path in args.extracted:
            read_values(path, extracted)
        print(table(rows, schematic, extracted))
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
