#!/usr/bin/env python3
"""The README's results table, a row a figure and a column a corner, from a sign-off run's spec/values.csv."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def limits(config):
    """{row: (bound text, unit)} from the [[spec]] tables of a configuration and the files it includes."""
    spec = []
    files = [config]
    while files:
        data = tomllib.loads(files.pop().read_text())
        spec += data.get("spec", [])
        files += [ROOT / data["include"]] if "include" in data else []
    return {row["name"]: (f"≥ {row['min']}" if "min" in row else f"≤ {row['max']}", row.get("unit", ""))
            for row in spec}


def table(values, bounds):
    """Worst value at each corner, and over the mismatch samples: the least for a minimum, else the greatest."""
    grid = {}
    for record in values:
        corner = record["where"].split()[0]
        key = (record["row"], corner, "sample" in record["where"])
        value = float(record["value"])
        pick = min if bounds.get(record["row"], ("",))[0].startswith("≥") else max
        grid[key] = value if key not in grid else pick(grid[key], value)
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | mismatch, worst |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in dict.fromkeys(record["row"] for record in values):
        bound, unit = bounds.get(row, ("", ""))
        cells = [f"{grid[(row, corner, False)]:.4g}" if (row, corner, False) in grid else "" for corner in CORNERS]
        samples = [grid[key] for key in grid if key[0] == row and key[2]]
        pick = min if bound.startswith("≥") else max
        mismatch = f"{pick(samples):.4g}" if samples else ""
        lines.append(f"| {row} | {bound} {unit} | " + " | ".join(cells) + f" | {mismatch} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", default=str(ROOT / "build/signoff/gardelta/spec/values.csv"))
    parser.add_argument("--config", default=str(ROOT / "signoff/gardelta.toml"))
    args = parser.parse_args()
    with open(args.values) as handle:
        values = list(csv.DictReader(handle))
    if not values:
        sys.exit(f"{args.values}: no values")
    print(table(values, limits(Path(args.config))))


if __name__ == "__main__":
    main()
