"""Results table"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow", "fast")

# Netlist of each bench's runs
SOURCES = {
    "system": "extracted core",
    "system_cells": "extracted core",
    "ramp": "extracted core",
    "crossing": "extracted core",
    "model": "model and extracted core",
    "midscale": "extracted core",
    "rules": "drawn core",
    "logic": "RTL, mapped netlist and model",
    "flow": "routed logic",
}
BLOCKS = "schematic"


class TableError(Exception):
    """The run or the configuration cannot be read into a table."""


def read_rows(configurations):
    """Return the rows of the configurations in order, with their figure, bounds and flags."""
    rows = []
    for path in configurations:
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such configuration")
        data = tomllib.loads(path.read_text())
        included = data.get("include")
        if included:
            rows += read_rows([included])
        for spec in data.get("spec", []):
            rows.append({
                "name": spec["name"],
                "bench": spec["figure"].split(".")[0],
                "min": spec.get("min"),
                "max": spec.get("max"),
                "unit": spec.get("unit", ""),
                "stretch": spec.get("stretch", False),
            })
    return rows


def read_values(path):
    """Return {(row, corner): [values]} from a values.csv that signoff writes."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table of values")
    values = {}
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a table of row, where and value")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}, line {number}: value '{record['value']}' is not a number") from None
            corner = record["where"].split()[0]
            values.setdefault((record["row"], corner), []).append(value)
    return values


def worst(row, values):
    """Return the worst value against the row's bound, the largest where it has none."""
    if row["min"] is not None and row["max"] is None:
        return min(values)
    return max(values)


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']:g}{unit}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']:g}{unit}")
    if not parts:
        return "no limit"
    return ", ".join(parts) + (" (stretch)" if row["stretch"] else "")


def figure_text(value, unit):
    """Return a figure to three significant digits, whole above a thousand."""
    number = f"{value:.0f}" if abs(value) >= 1000 else f"{value:.3g}"
    return f"{number} {unit}".strip()


def table(rows, values):
    """Return the table as lists of cells, one list a row."""
    lines = []
    for row in rows:
        cells = []
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            cells.append(figure_text(worst(row, found), row["unit"]) if found else "")
        if not any(cells):
            continue
        source = SOURCES.get(row["bench"], BLOCKS)
        lines.append([row["name"], row["bench"], source, limit_text(row)] + cells)
    return lines


HEADINGS = ["Row", "Bench", "Netlist", "Limit", "tt", "slow", "fast"]


def markdown(lines):
    text = ["| " + " | ".join(HEADINGS) + " |", "|" + "---|" * len(HEADINGS)]
    text += ["| " + " | ".join(cells) + " |" for cells in lines]
    return "\n".join(text) + "\n"


def restructured(lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [HEADINGS] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the worst figure of each row at each corner from a run's values.")
    parser.add_argument("values", nargs="+", help="values.csv of each run")
    parser.add_argument("--config", action="append", required=True, help="configuration whose rows to list")
    parser.add_argument("--format", choices=("markdown", "rst"), default="markdown")
    arguments = parser.parse_args(argv)

    try:
        rows = read_rows(arguments.config)
        values = {}
        for path in arguments.values:
            for key, found in read_values(path).items():
                values.setdefault(key, []).extend(found)
        lines = table(rows, values)
    except (TableError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not lines:
        print("error: no row of the configurations has a value in the run", file=sys.stderr)
        return 1
    print(markdown(lines) if arguments.format == "markdown" else restructured(lines), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
