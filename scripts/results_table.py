#!/usr/bin/env python3
"""Results tables from a sign-off run's spec/values.csv: a column a corner (README), or the worst value of each
row with its corner and source (datasheet, --worst)."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# what each bench simulates; every deck that holds the first integrator simulates its extraction
EXTRACTED = {"ota1_loop", "int1_step", "offset_ota1", "ota1_sat", "tran_dc", "tran_sine", "wake", "pd"}
SOURCES = {"model_sndr": "model, from block runs with gd_int1 extracted",
           "seq_bench": "RTL and gate netlist in Icarus",
           "seq_flow": "routed layout, OpenROAD"}


def source(figure):
    """Where the figure of a row comes from, by its bench."""
    bench = figure.split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if bench == "tran_dc" and figure.endswith("dc_agree_pct_fs"):
        return "model against transistors, gd_int1 extracted"
    return "transistors, gd_int1 extracted" if bench in EXTRACTED else "schematic"


def spec_rows(config):
    """The [[spec]] tables of a configuration, those of the file it includes first."""
    data = tomllib.loads(Path(config).read_text())
    included = spec_rows(ROOT / data["include"]) if "include" in data else []
    return included + data.get("spec", [])


def limits(config):
    """{row: (bound text, unit)} from the [[spec]] tables of a configuration and the files it includes."""
    return {row["name"]: (f"≥ {row['min']}" if "min" in row else f"≤ {row['max']}", row.get("unit", ""))
            for row in spec_rows(config)}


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


def worst_table(values, config):
    """Worst value of each row over all its runs, where it occurred and its source; rows without a value say so."""
    lines = ["| row | limit | worst | where | source |", "|---|---|---|---|---|"]
    for row in spec_rows(config):
        name = row["name"]
        bound = f"≥ {row['min']}" if "min" in row else f"≤ {row['max']}"
        unit = row.get("unit", "")
        runs = [(float(record["value"]), record["where"]) for record in values if record["row"] == name]
        if runs:
            value, where = (min if "min" in row else max)(runs)
            worst = f"{value:.4g} {unit}".strip()
        else:
            worst, where = "not measured", ""
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {bound} {unit} | {worst} | {where} | {source(row['figure'])} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", default=str(ROOT / "build/signoff/gardelta/spec/values.csv"))
    parser.add_argument("--config", default=str(ROOT / "signoff/gardelta.toml"))
    parser.add_argument("--worst", action="store_true", help="the datasheet's table")
    args = parser.parse_args()
    with open(args.values) as handle:
        values = list(csv.DictReader(handle))
    if not values:
        sys.exit(f"{args.values}: no values")
    if args.worst:
        print(worst_table(values, Path(args.config)))
    else:
        print(table(values, limits(Path(args.config))))


if __name__ == "__main__":
    main()
