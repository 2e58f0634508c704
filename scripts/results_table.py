#!/usr/bin/env python3
"""Type out the README's table of results from a signoff run's spec/values.csv."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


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


def main(values_path):
    values = {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    pending = (ROOT / "signoff/pending").read_text()
    print("| row | limit | tt | worst (where) | status |")
    print("|---|---|---|---|---|")
    for row in rows():
        found = values.get(row["name"], [])
        typical = next((f"{value:.4g}" for where, value in found if where == "tt"), "")
        if not found:
            print(f"| {row['name']} | {limit_text(row)} | | | pending, not measured |")
            continue

        def margin(value):
            bounds = [value - row["min"]] if "min" in row else []
            return min(bounds + ([row["max"] - value] if "max" in row else []))

        where, value = min(found, key=lambda item: margin(item[1]))
        if margin(value) >= 0:
            status = "met (stretch)" if row.get("stretch") else "met"
        else:
            status = "unmet (stretch)" if row.get("stretch") else "pending" if f":spec:{row['name']} " in pending else "unmet"
        print(f"| {row['name']} | {limit_text(row)} | {typical} | {value:.4g} ({where}) | {status} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff/pawl_biquad/spec/values.csv")
