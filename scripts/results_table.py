#!/usr/bin/env python3
"""Type out the README's table of results from a signoff run's spec/values.csv.

A second values.csv, from `signoff sim ... --schematic`, adds the schematic figure of each row
that it holds beside the figure on the extracted core.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Benches that simulate no drawn cell: the follower loop takes the core's cells as schematics.
SCHEMATIC_BENCHES = {"loop"}


def rows():
    limits = tomllib.loads((ROOT / "signoff/pawl_biquad.limits.toml").read_text())["spec"]
    own = tomllib.loads((ROOT / "signoff/pawl_biquad.toml").read_text()).get("spec", [])
    return limits + own


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def read_values(path):
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


def margin(row, value):
    bounds = [value - row["min"]] if "min" in row else []
    return min(bounds + ([row["max"] - value] if "max" in row else []))


def summary(row, found):
    """The figures at tt (one for each swept code), and the worst with its place."""
    if not found:
        return "", ""
    at_tt = [(where, value) for where, value in found if where.split()[0] == "tt" and "sample" not in where]
    typ = ", ".join(f"{value:.4g}" for _, value in at_tt)
    where, value = min(found, key=lambda item: margin(row, item[1]))
    return typ, f"{value:.4g} ({where})"


def main(values_path, schematic_path=None):
    values = read_values(values_path)
    schematic = read_values(schematic_path) if schematic_path else {}
    pending = (ROOT / "signoff/pending").read_text()
    print("| row | limit | source | tt | worst (where) | schematic tt, worst | status |")
    print("|---|---|---|---|---|---|---|")
    for row in rows():
        bench = row["figure"].split(".")[0]
        source = "model" if bench == "model" else "schematic" if bench in SCHEMATIC_BENCHES else "extracted core"
        found = values.get(row["name"], [])
        typ, worst = summary(row, found)
        beside = ""
        if row["name"] in schematic:
            schematic_typ, schematic_worst = summary(row, schematic[row["name"]])
            beside = f"{schematic_typ}, {schematic_worst}".strip(", ")
        if not found:
            print(f"| {row['name']} | {limit_text(row)} | {source} | | | {beside} | pending, not measured |")
            continue
        worst_value = min((value for _, value in found), key=lambda value: margin(row, value))
        if margin(row, worst_value) >= 0:
            status = "met (stretch)" if row.get("stretch") else "met"
        else:
            status = "unmet (stretch)" if row.get("stretch") else "pending" if f":spec:{row['name']} " in pending else "unmet"
        print(f"| {row['name']} | {limit_text(row)} | {source} | {typ} | {worst} | {beside} | {status} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff/pawl_biquad/spec/values.csv",
         sys.argv[2] if len(sys.argv) > 2 else None)
