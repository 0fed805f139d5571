#!/usr/bin/env python3
# =============================================================================
# results_table.py : README results table from a sign-off run
# =============================================================================
"""usage: results_table.py RUN_NAME CONFIG=VALUES.CSV [CONFIG=VALUES.CSV ...]

Prints a Markdown table of every row of each configuration and its included
limits, with the worst value at each corner (and over the mismatch samples)
from the values.csv that a signoff run leaves in its spec folder, and says
which netlist each row was simulated on."""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")


def load(config_path):
    config = tomllib.loads((ROOT / config_path).read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return config, limits.get("spec", []) + config.get("spec", [])


def netlists(config):
    """Bench name to the netlist that its rows are simulated on."""
    drawn = {cell["name"] for cell in config.get("cell", [])
             if cell.get("layout")}
    if config.get("library", {}).get("layout"):
        drawn |= set(config["library"].get("cells", []))
    kinds = {}
    for bench in config.get("bench", []):
        used = set(bench.get("cell", []))
        if "deck" in bench:
            text = (ROOT / bench["deck"]).read_text()
            used |= {cell for cell in drawn if cell in text}
            if "bench/fixture.spice" in text:
                used |= drawn
        extracted = sorted(used & drawn)
        kinds[bench["name"]] = (" and ".join(extracted) + " extracted"
                                if extracted else "schematic")
    return kinds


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
    if len(sys.argv) < 3 or any("=" not in arg for arg in sys.argv[2:]):
        sys.exit(__doc__)
    print("| row | figure | limit | unit | netlist | tt | slow | fast | mismatch (8) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for pair in sys.argv[2:]:
        config_path, values_path = pair.split("=", 1)
        config, rows = load(config_path)
        kinds = netlists(config)
        values = defaultdict(lambda: defaultdict(list))
        units = {}
        with open(values_path, newline="") as table:
            for record in csv.DictReader(table):
                if not record["value"]:
                    continue
                corner = record["where"].split()[0]
                if "sample" in record["where"]:
                    corner = "mismatch"
                values[record["row"]][corner].append(float(record["value"]))
                units[record["row"]] = record["unit"]

        for row in rows:
            name = row["name"]
            cells = []
            for corner in CORNERS + ("mismatch",):
                found = values[name].get(corner)
                cells.append(f"{worst(row, found):.4g}" if found else "")
            if not any(cells):
                cells = ["not built"] + [""] * 3
            stretch = " (stretch)" if row.get("stretch") else ""
            kind = kinds.get(row["figure"].split(".")[0], "")
            print(f"| {name}{stretch} | {row['figure']} | {bound(row)} | "
                  f"{units.get(name, row.get('unit', ''))} | {kind} | "
                  + " | ".join(cells) + " |")
    print()
    print(f"Worst value at each corner over the row's supply and temperature "
          f"points, from {sys.argv[1]}.")


if __name__ == "__main__":
    main()
