#!/usr/bin/env python3
# =============================================================================
# results_table.py : README results table from a sign-off run
# =============================================================================
"""usage: results_table.py [--rst] RUN_NAME CONFIG=VALUES.CSV [CONFIG=VALUES.CSV ...]

Prints a Markdown table (or with --rst a reStructuredText list-table) of every row of each configuration and its included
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

# benches whose figure does not come from the circuit's netlists alone
NETLIST_OF = {"model":    "model, against gm_a extracted",
              "seqbench": "RTL, and the model",
              "seqflow":  "routed layout"}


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
    kinds.update(NETLIST_OF)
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


def table_rows(pairs):
    for pair in pairs:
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
            yield ([f"{name}{stretch}", row["figure"], bound(row),
                    units.get(name, row.get("unit", "")), kind] + cells)


def main():
    args = sys.argv[1:]
    rst = bool(args) and args[0] == "--rst"
    if rst:
        args = args[1:]
    if len(args) < 2 or any("=" not in arg for arg in args[1:]):
        sys.exit(__doc__)
    header = ["row", "figure", "limit", "unit", "netlist", "tt", "slow",
              "fast", "mismatch"]
    if rst:
        print(".. list-table::")
        print("   :header-rows: 1")
        for cells in [header] + list(table_rows(args[1:])):
            print()
            print("\n".join(f"   {'*' if index == 0 else ' '} - {cell}".rstrip()
                            for index, cell in enumerate(cells)))
        return
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for cells in table_rows(args[1:]):
        print("| " + " | ".join(cells) + " |")
    print()
    print(f"Worst value at each corner over the row's supply and temperature "
          f"points, from {args[0]}.")


if __name__ == "__main__":
    main()
