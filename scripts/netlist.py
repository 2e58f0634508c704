"""Lines of the netlists that the generators in this folder type out."""

from pathlib import Path

SPICE = Path(__file__).resolve().parent.parent / "spice"


def mos(name, drain, gate, source, bulk, kind, width, length, note=""):
    """One kit MOS with drain and source areas of a single-finger device."""
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    line = (
        f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8"
        f" w={width:g} l={length:g} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
    )
    return f"{line} $ {note}" if note else line


def write(cell, lines):
    (SPICE / f"{cell}.spice").write_text("\n".join(lines) + "\n")
