#!/usr/bin/env python3
# =============================================================================
# results_table.py : README results table from a sign-off run
# =============================================================================
"""usage: results_table.py VALUES.CSV RUN_NAME

Prints a Markdown table of every row of signoff/quadsrc.toml and its
included limits, with the worst value at each corner (and over the mismatch
samples) from the values.csv that a signoff run leaves in its spec folder."""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")


def rows():
    config = tomllib.loads((ROOT / "signoff" / "quadsrc.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return limits.get("spec", []) + config.get("spec", [])


def bound(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def worst(row, values):
    def badness(value):
        low = row.get("min", float("-inf"))
        high = row.get("max", float("inf"))
        return max(low - value, value - high, -min(value - low, high - value))
    return max(values, key=badness)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    values = defaultdict(lambda: defaultdict(list))
    units = {}
    with open(sys.argv[1], newline="") as table:
        for record in csv.DictReader(table):
            if not record["value"]:
                continue
            corner = record["where"].split()[0]
            if "sample" in record["where"]:
                corner = "mismatch"
            values[record["row"]][corner].append(float(record["value"]))
            units[record["row"]] = record["unit"]

    print(f"| row | figure | limit | unit | tt | slow | fast | mismatch (8) |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows():
        name = row["name"]
        cells = []
        for corner in CORNERS + ("mismatch",):
            found = values[name].get(corner)
            cells.append(f"{worst(row, found):.4g}" if found else "")
        if not any(cells):
            cells = ["not built"] + [""] * 3
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {name}{stretch} | {row['figure']} | {bound(row)} | "
              f"{units.get(name, row.get('unit', ''))} | " + " | ".join(cells) + " |")
    print()
    print(f"Worst value at each corner over the row's supply and temperature "
          f"points, schematic netlists, from {sys.argv[2]}.")


if __name__ == "__main__":
    main()
