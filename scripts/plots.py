#!/usr/bin/env python3
"""The datasheet's curves as small PNGs in doc/, from the runs that `make datasheet` leaves in build/."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from pawl import measure, model, post, raw  # noqa: E402
from pawl.post import printed, runs  # noqa: E402

BUILD = ROOT / "build"
DOC = ROOT / "doc"
CODES = (1, 2, 4, 8, 16, 31)
STYLE = {"figure.figsize": (5.2, 3.4), "figure.dpi": 110, "font.size": 8, "axes.grid": True, "grid.alpha": 0.3}


def read_csv(path):
    """Rows of a committed table, less its comment lines."""
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def parameters():
    """The model at tt that the sweep used."""
    return model.load(BUILD / "sweep" / "tt" / "model.json")


def bandpass(channel):
    figure, axes = plt.subplots()
    responses = {round(printed(run, "code")): run for run in runs(BUILD / "sweep" / "tt" / "ac", "ac")}
    for code in CODES:
        frequency, measured = post.response(responses[code])
        frequency = np.real(frequency)
        line, = axes.semilogx(frequency, 20 * np.log10(np.abs(measured)), label=f"code {code}")
        predicted = model.response(channel, code, frequency)
        axes.semilogx(frequency, 20 * np.log10(np.abs(predicted)), "--", color=line.get_color(), linewidth=0.8)
    axes.set(xlabel="frequency (Hz)", ylabel="bp / in (dB)", ylim=(-30, 3), xlim=(50, 20e3),
             title="band-pass response at tt, transistors (solid) and model (dashed)")
    axes.legend(ncol=3, fontsize=7)
    return figure


def tuning(channel):
    rows = read_csv(DOC / "sweep_tt.csv")
    code = np.array([int(row["code"]) for row in rows])
    figure, (left, right) = plt.subplots(1, 2)
    left.loglog(code, [float(row["f0_hz"]) for row in rows], "o", markersize=3, label="transistors")
    left.loglog(code, [float(row["f0_model_hz"]) for row in rows], "-", label="model")
    left.set(xlabel="code", ylabel="f0 (Hz)")
    right.plot(code, [float(row["q"]) for row in rows], "o", markersize=3, label="transistors")
    right.plot(code, [float(row["q_model"]) for row in rows], "-", label="model")
    right.axhspan(1.7, 2.4, color="green", alpha=0.08)
    right.set(xlabel="code", ylabel="Q", ylim=(1.5, 2.6))
    left.legend(fontsize=7)
    figure.suptitle("f0 and Q against code at tt (shaded: Q limits)")
    figure.tight_layout()
    return figure


def envelope(channel):
    figure, axes = plt.subplots()
    points = {}
    for run in runs(BUILD / "datasheet" / "envelope", "envelope"):
        code = round(printed(run, "code"))
        points.setdefault(code, []).append((printed(run, "input_peak_na"), printed(run, "envelope_na", "post.log"),
                                            printed(run, "tran_f0_hz")))
    for code, found in sorted(points.items()):
        peak, mean, f0 = np.array(sorted(found)).T
        line, = axes.loglog(peak, mean, "o-", markersize=3, label=f"code {code}, transistors")
        predicted = model.envelope(channel, code, peak * 1e-9, f0) * 1e9
        axes.loglog(peak, predicted, "--", color=line.get_color(), linewidth=0.8, label=f"code {code}, model")
    span = np.array([0.05, 3])
    axes.loglog(span, 2 / np.pi * span, ":", color="gray", label="2/π of the peak")
    axes.set(xlabel="input peak at f0 (nA)", ylabel="mean envelope (nA)", title="envelope against input at tt")
    axes.legend(fontsize=7)
    return figure


def noise(channel):
    run = runs(BUILD / "datasheet" / "noise", "noise")[0]
    frequency, density = post.response(run, "noise.raw", "onoise_spectrum")
    frequency = np.real(frequency)
    figure, axes = plt.subplots()
    axes.loglog(frequency, np.abs(density) * 1e15, label="transistors (.noise)")
    predicted = np.sqrt(model.noise_density(channel, 4, frequency)["total"])
    axes.loglog(frequency, predicted * 1e15, "--", label="model")
    axes.set(xlabel="frequency (Hz)", ylabel="bp noise (fA/√Hz)", title="output noise at code 4, tt")
    axes.legend(fontsize=7)
    return figure


def full_scale(channel):
    rows = read_csv(DOC / "fullscale_tt.csv")
    figure, axes = plt.subplots()
    axes.semilogy([int(row["code"]) for row in rows], [float(row["input_peak_na"]) for row in rows], "o",
                  label="transistors")
    code = np.arange(1, 32)
    axes.semilogy(code, [model.full_scale(channel, value) * 1e9 for value in code], "-", label="model")
    axes.set(xlabel="code", ylabel="input peak for -30 dB THD (nA)", title="input full scale at tt")
    axes.legend(fontsize=7)
    return figure


PLOTS = {"bandpass": bandpass, "tuning": tuning, "envelope": envelope, "noise": noise, "fullscale": full_scale}


def main():
    channel = parameters()
    with plt.rc_context(STYLE):
        for name, draw in PLOTS.items():
            figure = draw(channel)
            figure.savefig(DOC / f"{name}.png", bbox_inches="tight")
            plt.close(figure)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, model.ModelError, raw.RawError) as error:
        sys.exit(f"plots: {error}")
