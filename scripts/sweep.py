#!/usr/bin/env python3
"""f0 and Q at all 31 codes on transistors, beside the model's prediction at the same corner."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from pawl import measure  # noqa: E402
from pawl.post import printed  # noqa: E402

CODES = range(1, 32)
F0_TOLERANCE_PCT = 5
Q_TOLERANCE_PCT = 10


def simulate(corner, benches, out, cores, codes=None):
    command = ["signoff", "sim", "signoff/pawl_biquad.toml", *benches, "--corner", corner, "--samples", "0",
               "-j", str(cores), "--out", str(out)]
    if codes:
        command += ["--at", "code=" + ",".join(str(code) for code in codes)]
    # signoff sim exits non-zero where a row is missed (the f0 row is for code 4 alone), so each
    # run's own figures decide
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def transistors(corner, out, cores):
    """{code: (f0, q)} from the channel's .ac at every code."""
    done = simulate(corner, ["ac"], out, cores, CODES)
    runs = sorted(path.parent for path in (out / "spec" / "ac").glob("*/run.log"))
    if len(runs) != len(CODES):
        raise measure.MeasureError(f"{len(runs)} ac runs for {len(CODES)} codes\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    found = {}
    for run in runs:
        code = round(printed(run, "code"))
        found[code] = (printed(run, "f0_hz", "post.log"), printed(run, "q", "post.log"))
    if sorted(found) != list(CODES):
        raise measure.MeasureError(f"codes found: {sorted(found)}")
    return found


def table(measured, predicted):
    lines = ["code,f0_hz,q,f0_model_hz,q_model,f0_error_pct,q_error_pct"]
    misses = []
    for code in CODES:
        f0, q = measured[code]
        f0_model, q_model = predicted[code]
        f0_error = (f0_model / f0 - 1) * 100
        q_error = (q_model / q - 1) * 100
        lines.append(f"{code},{f0:.5g},{q:.4g},{f0_model:.5g},{q_model:.4g},{f0_error:.2f},{q_error:.2f}")
        if abs(f0_error) > F0_TOLERANCE_PCT or abs(q_error) > Q_TOLERANCE_PCT:
            misses.append(code)
    return lines, misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-j", "--cores", type=int, default=8)
    arguments = parser.parse_args()
    folder = ROOT / "build" / "sweep" / arguments.corner
    measured = transistors(arguments.corner, folder / "ac", arguments.cores)
    predicted = model_prediction(arguments.corner, folder / "model", arguments.cores)
    lines, misses = table(measured, predicted)
    print("\n".join(lines))
    if misses:
        print(f"codes beyond {F0_TOLERANCE_PCT}% in f0 or {Q_TOLERANCE_PCT}% in Q: {' '.join(map(str, misses))}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"sweep: {error}")
