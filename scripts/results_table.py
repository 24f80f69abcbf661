#!/usr/bin/env python3
"""Results table of every row, from the limits and the values.csv that signoff run leaves."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

# what each bench simulates; the core is the one drawn cell
NETLIST = {
    "model": "model against the extracted core",
    "logic": "RTL and model",
    "flow": "routed layout",
}
TRANSISTORS = "extracted core"


class TableError(Exception):
    pass


def load_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    included = data.get("include")
    for path in [included] if isinstance(included, str) else included or []:
        rows += load_rows(path)
    return rows + data.get("spec", [])


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: unreadable value in {line}") from None
            values.setdefault(line["row"], []).append((line["where"], value))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def worst(row, found):
    """The value nearest to failing the row, and where it was read."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        middle = (low + high) / 2
        return max(found, key=lambda item: abs(item[1] - middle))
    if low is not None:
        return min(found, key=lambda item: item[1])
    if high is not None:
        return max(found, key=lambda item: item[1])
    raise TableError(f"row {row['name']} has no limit")


def margin(row, value):
    """Distance to the nearer limit, positive when met."""
    distances = []
    if row.get("min") is not None:
        distances.append(value - row["min"])
    if row.get("max") is not None:
        distances.append(row["max"] - value)
    return min(distances)


def limit_text(row, unit):
    parts = []
    if row.get("min") is not None:
        parts.append(f"at least {row['min']:g}")
    if row.get("max") is not None:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def table(config, values_path):
    values = read_values(values_path)
    lines = ["| row | limit | worst (where) | margin | tt | netlist |",
             "|---|---|---|---|---|---|"]
    for row in load_rows(config):
        name = row["name"]
        if name not in values:
            raise TableError(f"row {name} has no value in {values_path}")
        unit = row.get("unit", "")
        where, value = worst(row, values[name])
        typical = [number for place, number in values[name]
                   if place.split()[0].rstrip(",") == "tt"]
        bench = row["figure"].split(".")[0]
        kind = " (stretch)" if row.get("stretch") else ""
        netlist = NETLIST.get(bench, TRANSISTORS)
        left = margin(row, value)
        verdict = "" if left >= 0 or row.get("stretch") else " **missed**"
        lines.append(f"| {name}{kind} | {limit_text(row, unit)} | {value:g} ({where}) | "
                     f"{left:+.4g}{verdict} | {'' if not typical else f'{typical[0]:g}'} | "
                     f"{netlist} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config", help="signoff configuration, e.g. signoff/nesvo.toml")
    parser.add_argument("values", help="values.csv of its signoff run")
    args = parser.parse_args()
    try:
        print(table(args.config, args.values))
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results table: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
