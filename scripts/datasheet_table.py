"""Electrical characteristics of the datasheet from a sign-off run's spec/values.csv."""

import argparse
import csv
import math
import os
import sys
import tomllib

TYPICAL = "tt_1p20V_27C"

# where each bench's figures come from
SOURCES = {
    "model": "model",
    "switches": "schematic",
    "startup": "schematic",
    "subadc": "schematic",
    "sequencer": "RTL",
    "flow": "routed netlist",
}
DEFAULT_SOURCE = "schematic, extracted array"


class TableError(ValueError):
    pass


def read_rows(config):
    """Every [[spec]] of the files that a configuration includes, then its own."""
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config}: {error}") from error
    included = data.get("include", [])
    rows = []
    for path in [included] if isinstance(included, str) else included:
        rows.extend(read_rows(path))
    rows.extend(data.get("spec", []))
    if not rows:
        raise TableError(f"{config}: no rows")
    return rows


def read_values(path):
    """Row name to a list of (where, value)."""
    values = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                try:
                    value = float(record["value"])
                except (KeyError, TypeError, ValueError) as error:
                    raise TableError(f"{path}: unreadable line {record}") from error
                values.setdefault(record["row"], []).append((record["where"], value))
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    if not values:
        raise TableError(f"{path}: no values")
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def status(row, worst_low, worst_high):
    if row.get("stretch"):
        return "stretch, printed only"
    met = ("min" not in row or worst_low >= row["min"]) and ("max" not in row or worst_high <= row["max"])
    return "met" if met else "not met"


def number(value):
    if math.isnan(value):
        return ""
    return f"{value:.4g}"


def typical(entries):
    at_typical = [value for where, value in entries if where.split()[0] == TYPICAL]
    return at_typical[0] if len(at_typical) == 1 else math.nan


def read_pending(path, config_name="stage"):
    """Rows of the configuration that signoff/pending holds open."""
    prefix = f"{config_name}:spec:"
    try:
        with open(path) as handle:
            keys = [line.split(None, 1)[0] for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    return {key[len(prefix):] for key in keys if key.startswith(prefix)}


def table(rows, values, pending=frozenset()):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 34 10 10 10 8 12 16 10",
        "",
        "   * - Parameter",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Limit",
        "     - Source",
        "     - Status",
    ]
    for row in rows:
        entries = values.get(row["name"])
        bench = row["figure"].split(".")[0]
        if entries:
            numbers = [value for _, value in entries]
            low, high = min(numbers), max(numbers)
            figures = [number(low), number(typical(entries)), number(high)]
            verdict = status(row, low, high)
        elif row["name"] in pending:
            # a run of the row stopped, so signoff kept none of its values
            figures = ["", "", ""]
            verdict = "not measured, pending"
        else:
            raise TableError(f"row {row['name']} has no value in the run")
        lines += [
            f"   * - {row.get('about', row['name'])} ({row['name']})",
            *(f"     - {figure}" for figure in figures),
            f"     - {row.get('unit', '')}",
            f"     - {limit_text(row)}",
            f"     - {SOURCES.get(bench, DEFAULT_SOURCE)}",
            f"     - {verdict}",
        ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values", nargs="?", default="build/signoff/stage/spec/values.csv")
    parser.add_argument("--config", default="signoff/stage.toml")
    parser.add_argument("--run", required=True, help="the run that made the values, in words")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="doc/characteristics.rst")
    args = parser.parse_args(argv)
    try:
        text = table(read_rows(args.config), read_values(args.values), read_pending(args.pending))
    except TableError as error:
        print(f"datasheet table: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(f".. generated by scripts/datasheet_table.py from the {args.run}; do not edit\n\n")
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
