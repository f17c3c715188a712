#!/usr/bin/env python3
"""Per-corner results table (Markdown) from a signoff run's spec/values.csv.

Usage: results_table.py build/signoff/uwb_tx/spec/values.csv
Prints one line a row of the configuration (its name and limits from signoff/uwb_tx.toml and the
locked limits it includes) with its value at each of the five corners, as the run wrote them
(every value is from the schematic until a block is drawn: the csv's netlist column says which).
A row with no value at a corner prints "no value" there; a sample statistic (spread) prints in
the tt column. The README's results table is this script's output for the run that it names.
"""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


def rows_of(config):
    data = tomllib.loads(Path(config).read_text())
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    return rows + data.get("spec", [])


def limit(spec):
    lo, hi = spec.get("min"), spec.get("max")
    unit = (" " + spec["unit"]) if spec.get("unit") else ""
    text = (f">= {lo:g}" if hi is None else f"<= {hi:g}" if lo is None else f"{lo:g} to {hi:g}") + unit
    return text + (" (stretch)" if spec.get("stretch") else "")


def main(path):
    values, kinds = {}, set()
    with open(path, newline="") as f:
        for r in csv.DictReader(f):
            corner = r["where"].split(",")[0].split()[0]
            values[(r["row"], corner)] = r["value"]
            kinds.add(r["netlist"])
    print("| row | limit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for spec in rows_of("signoff/uwb_tx.toml"):
        name = spec["name"]
        cells = []
        for c in CORNERS:
            v = values.get((name, c))
            if v is None:
                held = spec.get("corners")
                v = "-" if held and c not in held else "no value"
            else:
                v = f"{float(v):.4g}"
            cells.append(v)
        print(f"| {name} | {limit(spec)} | " + " | ".join(cells) + " |")
    print(f"\nNetlists judged: {', '.join(sorted(kinds))}.")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1]))
