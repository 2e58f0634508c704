"""Simulation headers for the block benches, one per corner of the specification."""

import os
import sys
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "nom", "cap": "nom"},
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": 0, "res": "high", "cap": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.98, "temp": 70, "res": "low", "cap": "low"},
}

MODEL_FILES = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")


def header(name, seed=None):
    """Model cards, temperature and vdd of one corner; a seed draws one mismatch sample."""
    if name not in CORNERS:
        raise SystemExit(f"unknown corner '{name}', expected one of {', '.join(CORNERS)}")
    corner = CORNERS[name]
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    if not (folder / "sky130.lib.spice").exists():
        raise SystemExit(f"no SKY130 models under {folder}")
    mismatch = 1 if seed is not None else 0
    lines = [
        f".param MC_MM_SWITCH={mismatch} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {folder}/continuous/parameters_fet_{corner['process']}.spice",
        f".include {folder}/continuous/parameters_res_{corner['res']}.spice",
        f".include {folder}/continuous/parameters_cap_{corner['cap']}.spice",
    ]
    lines += [f".include {folder}/continuous/models_{part}.spice" for part in MODEL_FILES]
    lines += [
        f".option seed={seed or 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    print(header(sys.argv[1], int(sys.argv[2]) if len(sys.argv) > 2 else None), end="")
