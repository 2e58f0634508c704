#!/usr/bin/env python3
"""Type out the table of results of the README and the datasheet from a signoff run's spec/values.csv.

A second values.csv, from `signoff sim ... --schematic`, adds the schematic figure of each row
that it holds beside the figure on the extracted cells. The model's figures come from the model
bench's logs in the same run. With --runs the table names the run behind each column.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from pawl.post import printed  # noqa: E402

# Benches that simulate no drawn cell: the follower loop takes the core's cells as schematics.
SCHEMATIC_BENCHES = {"loop"}
CORNERS = ("tt", "ss_cold", "ff_hot")
SHORT_NAMES = {"biquad_core": "core"}

# Rows that the model predicts, and the figure its bench prints for each
MODEL_FIGURES = {"f0": "f0_model_hz", "q": "q_model", "dynamic_range": "dr_model_db",
                 "dynamic_range_stretch": "dr_model_db"}


def extracted_source():
    """'extracted core and rectifier' for the drawn cells of the channel's configuration."""
    cells = tomllib.loads((ROOT / "signoff/cells/channel.toml").read_text()).get("cell", [])
    drawn = [SHORT_NAMES.get(cell["name"], cell["name"]) for cell in cells if cell.get("layout")]
    return "extracted " + " and ".join(drawn) if drawn else "schematic"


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


def least_margin(row, found):
    """(where, value) with the least margin to the row's limits."""
    return min(found, key=lambda item: margin(row, item[1]))


def summary(row, found):
    """The figures at tt (one for each swept code), and the worst with its place."""
    if not found:
        return "", ""
    at_tt = [(where, value) for where, value in found if where.split()[0] == "tt" and "sample" not in where]
    typ = ", ".join(f"{value:.4g}" for _, value in at_tt)
    where, value = least_margin(row, found)
    return typ, f"{value:.4g} ({where})"


def model_values(spec_folder):
    """{row: [(corner, figure)]} from the model bench's log at each corner of the run."""
    found = {}
    for corner in CORNERS:
        log = spec_folder / "model" / corner / "command.log"
        if not log.is_file():
            continue
        for row, figure in MODEL_FIGURES.items():
            found.setdefault(row, []).append((corner, printed(log.parent, figure, log.name)))
    return found


def main(values_path, schematic_path=None, runs=None):
    values = read_values(values_path)
    schematic = read_values(schematic_path) if schematic_path else {}
    predicted = model_values(Path(values_path).parent)
    pending = (ROOT / "signoff/pending").read_text()
    extracted = extracted_source()
    header = "| row | limit | source | tt | worst (where) | schematic tt, worst | model tt, worst | status |"
    if runs:
        header += " run |"
    print(header)
    print("|---" * (header.count("|") - 1) + "|")
    for row in rows():
        bench = row["figure"].split(".")[0]
        source = "model" if bench == "model" else "schematic" if bench in SCHEMATIC_BENCHES else extracted
        found = values.get(row["name"], [])
        typ, worst = summary(row, found)
        beside = ""
        if row["name"] in schematic:
            schematic_typ, schematic_worst = summary(row, schematic[row["name"]])
            beside = f"{schematic_typ}, {schematic_worst}".strip(", ")
        model_typ, model_worst = summary(row, predicted.get(row["name"], []))
        model = f"{model_typ}, {model_worst}".strip(", ")
        run = ""
        if runs:
            run = f" {runs[0]}{', ' + runs[1] if beside and len(runs) > 1 else ''} |"
        if not found:
            print(f"| {row['name']} | {limit_text(row)} | {source} | | | {beside} | {model} | pending, not measured |{run}")
            continue
        if margin(row, least_margin(row, found)[1]) >= 0:
            status = "met (stretch)" if row.get("stretch") else "met"
        else:
            status = "unmet (stretch)" if row.get("stretch") else "pending" if f":spec:{row['name']} " in pending else "unmet"
        print(f"| {row['name']} | {limit_text(row)} | {source} | {typ} | {worst} | {beside} | {model} | {status} |{run}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", type=Path, default=ROOT / "build/signoff/pawl_biquad/spec/values.csv")
    parser.add_argument("schematic", nargs="?", type=Path)
    parser.add_argument("--runs", nargs="+", help="names of the sign-off run and of the schematic run")
    arguments = parser.parse_args()
    main(arguments.values, arguments.schematic, arguments.runs)
