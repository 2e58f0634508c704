#!/usr/bin/env python3
"""Input peak at f0 for -30 dB THD of the band-pass current, at a few codes and one corner."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from pawl import measure  # noqa: E402
from pawl.post import printed  # noqa: E402

LIMIT_DB = -30.0
PEAKS_NA = (0.1, 0.15, 0.2, 0.3, 0.45, 0.7, 1.0, 1.5, 2.0, 3.0, 4.5, 7.0)


def sweep(code, corner, cores, out):
    """THD against input peak, from one signoff sim of the thd bench."""
    grid = ",".join(f"{peak:g}n" for peak in PEAKS_NA)
    command = ["signoff", "sim", "signoff/pawl_biquad.toml", "thd", "--corner", corner, "--samples", "0",
               "--at", f"code={code}", "--at", f"ipk={grid}", "-j", str(cores), "--out", str(out)]
    # signoff sim exits non-zero where the thd row is missed, which is expected at large inputs,
    # so each run's own figures decide.
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    runs = sorted(path.parent for path in (out / "spec" / "thd").glob("*/run.log"))
    if len(runs) != len(PEAKS_NA):
        raise measure.MeasureError(f"code {code}: {len(runs)} runs for {len(PEAKS_NA)} input levels\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    points = sorted((printed(run, "input_peak_na"), printed(run, "thd_db", "post.log")) for run in runs)
    return points


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--codes", default="1,4,16,31")
    parser.add_argument("-j", "--cores", type=int, default=8)
    arguments = parser.parse_args()
    print("code,input_peak_na,thd_db_by_peak")
    for code in (int(text) for text in arguments.codes.split(",")):
        points = sweep(code, arguments.corner, arguments.cores, ROOT / "build" / "fullscale" / f"{arguments.corner}_code{code}")
        table = " ".join(f"{peak:g}:{value:.1f}" for peak, value in points)
        print(f"{code},{measure.rising_crossing(points, LIMIT_DB):.3g},{table}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"fullscale: {error}")
