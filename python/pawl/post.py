#!/usr/bin/env python3
"""Figures that the channel's benches cannot print themselves, read from their raw files."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pawl import measure, raw  # noqa: E402

PERIODS = 4
OFFSET_PERIODS = 2
FULL_SCALE = 1e-9
OVERLOAD_STEPS = 5
RECOVERY_LEVEL = 25e-12  # the idle envelope's limit


ROOT = Path(__file__).resolve().parents[2]


# RUNS OF SIGNOFF SIM
def runs(out, bench):
    """Run folders that signoff sim left under out for one bench, one for each corner and point."""
    folder = out / "spec" / bench
    found = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not found:
        raise measure.MeasureError(f"no {bench} runs under {out}")
    return found


def simulate(bench, corner, out, cores, points=1, at=(), config="signoff/pawl_biquad.toml"):
    """Run one bench of a configuration at one corner and return its run folders.

    signoff sim exits non-zero where a row is missed, which a sweep past the row's own point
    expects, so the count of run folders and each run's own figures decide.
    """
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", str(cores),
               "--out", str(out)]
    for name, values in at:
        command += ["--at", f"{name}={values}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = out / "spec" / bench
    found = runs(out, bench) if folder.is_dir() else []
    if len(found) != points:
        raise measure.MeasureError(f"{bench} at {corner}: {len(found)} runs for {points} points\n"
                                   f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return found


def printed(folder, name, log="run.log"):
    """A figure printed into a run's log as 'name = number'."""
    log = folder / log
    if not log.is_file():
        raise measure.MeasureError(f"{log}: no run log")
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log.read_text(errors="replace"))
    if not found:
        raise measure.MeasureError(f"{log}: no '{name}' printed")
    try:
        return float(found[-1])
    except ValueError:
        raise measure.MeasureError(f"{log}: '{name} = {found[-1]}' is not a number") from None


def vector(data, name, path):
    if name not in data:
        raise measure.MeasureError(f"{path}: no vector {name} (has {', '.join(sorted(data))})")
    return data[name]


def response(folder, name="ac.raw", sense="i(vbp_sense)"):
    path = folder / name
    data = raw.read(path)
    return vector(data, "frequency", path), vector(data, sense, path)


def ac(folder):
    f0, q, gain = measure.bandpass(*response(folder))
    return {"f0_hz": f0, "q": q, "gain_db": gain}


def by_code(folder, codes):
    """f0 and Q from the ac_codeN.raw of each code."""
    return {code: measure.bandpass(*response(folder, f"ac_code{code}.raw"))[:2] for code in codes}


def tune(folder):
    found = by_code(folder, (2, 16))
    low, high = found[2][0], found[16][0]
    return {"f0_code2_hz": low, "f0_code16_hz": high, "f0_ratio": high / low}


def codes(folder):
    figures = {}
    for code, (f0, q) in by_code(folder, (1, 16, 31)).items():
        figures[f"f0_code{code}_hz"] = f0
        figures[f"q_code{code}"] = q
    return figures


def transient(folder, name):
    path = folder / name
    data = raw.read(path)
    return data, path


def thd(folder):
    frequency = printed(folder, "tran_f0_hz")
    data, path = transient(folder, "tran.raw")
    time = vector(data, "time", path)
    return {"thd_db": measure.thd_db(time, vector(data, "i(vbp_sense)", path), frequency, PERIODS)}


def noise(folder):
    frequency, gain = response(folder)
    peak_gain = float(max(abs(gain)))
    path = folder / "noise.raw"
    data = raw.read(path)
    rms = measure.noise_rms(vector(data, "frequency", path), vector(data, "onoise_spectrum", path))
    contributors(folder / "noise_total.raw", peak_gain)
    return {
        "dr_db": measure.dynamic_range_db(FULL_SCALE, rms, peak_gain),
        "noise_in_pa": rms / peak_gain * 1e12,
        "noise_peak_gain": peak_gain,
    }


def contributors(path, peak_gain, count=6):
    """Print the devices that give most of the band's noise, referred to the input.

    A device's total is the vector whose name has the device's per-source shares below it
    (onoise_total_r1 over onoise_total_r1_thermal, or with dots in a subcircuit).
    """
    data = raw.read(path)
    totals = {name[len("v(onoise_total") + 1:-1]: float(abs(value[0]))
              for name, value in data.items() if name.startswith("v(onoise_total") and name != "v(onoise_total)"}
    shares = {name: value for name, value in totals.items()
              if any(other.startswith((name + ".", name + "_")) for other in totals)}
    if not shares:
        raise measure.MeasureError(f"{path}: no device noise totals")
    for rank, name in enumerate(sorted(shares, key=shares.get, reverse=True)[:count], 1):
        print(f"noise contributor {rank}: {name} {shares[name] / peak_gain * 1e12:.2f} pA rms at the input")


def channel(folder):
    figures = {}
    envelope = {}
    for key, name in (("f0", "tran.raw"), ("4f0", "tran_4f0.raw")):
        frequency = printed(folder, f"tran_{key}_hz")
        data, path = transient(folder, name)
        time = vector(data, "time", path)
        envelope[key] = measure.mean(time, vector(data, "i(venv_sense)", path), frequency, PERIODS)
        if key == "f0":
            drive = vector(data, "i(vbp_sense)", path)
            figures["rect_ratio"] = measure.rectifier_ratio(time, vector(data, "i(venv_sense)", path), drive, frequency, PERIODS)
            figures["bp_peak_na"] = measure.harmonics(time, drive, frequency, PERIODS, 1)[0] * 1e9
            figures["in_peak_na"] = measure.harmonics(time, vector(data, "i(vin_sense)", path), frequency, PERIODS, 1)[0] * 1e9
            _, vcm = measure.window(time, vector(data, "v(vcm)", path), frequency, PERIODS)
            figures["vcm_ripple_mv"] = (vcm.max() - vcm.min()) * 1e3
    if envelope["f0"] <= 0 or envelope["4f0"] <= 0:
        raise measure.MeasureError(f"an envelope is not positive ({envelope['f0']:g}, {envelope['4f0']:g} A)")
    figures["envelope_na"] = envelope["f0"] * 1e9
    figures["envelope_4f0_na"] = envelope["4f0"] * 1e9
    figures["rejection_db"] = 20 * math.log10(envelope["f0"] / envelope["4f0"])
    return figures


def offset(folder):
    """Envelope with no input, and the step from a 0.1 nA to a 0.2 nA peak tone at f0.

    One transient holds the three cases. Each is read over the periods just before the next
    one starts, and the last over the run's end.
    """
    frequency = printed(folder, "tran_f0_hz")
    ends = {"idle": printed(folder, "tone_small_s"), "small": printed(folder, "tone_large_s"), "large": None}
    data, path = transient(folder, "tran.raw")
    time = vector(data, "time", path)
    means = {}
    for key, end in ends.items():
        means[key] = {name: measure.mean(time, vector(data, name, path), frequency, OFFSET_PERIODS, end)
                      for name in ("i(venv_sense)", "i(vservo_sense)", "i(vbp_sense)")}
    envelope = {key: value["i(venv_sense)"] for key, value in means.items()}
    if min(envelope.values()) <= 0:
        raise measure.MeasureError("an envelope is not positive ({})".format(
            ", ".join(f"{key} {value:g} A" for key, value in envelope.items())))
    return {
        "idle_envelope_pa": envelope["idle"] * 1e12,
        "small_step_pa": (envelope["large"] - envelope["small"]) * 1e12,
        "envelope_small_pa": envelope["small"] * 1e12,
        "envelope_large_pa": envelope["large"] * 1e12,
        "servo_idle_pa": means["idle"]["i(vservo_sense)"] * 1e12,
        "rect_idle_pa": means["idle"]["i(vbp_sense)"] * 1e12,
    }


def envelope(folder):
    """Mean envelope and the peak current reaching the input, for one tone at f0."""
    frequency = printed(folder, "tran_f0_hz")
    data, path = transient(folder, "tran.raw")
    time = vector(data, "time", path)
    return {
        "envelope_na": measure.mean(time, vector(data, "i(venv_sense)", path), frequency, PERIODS) * 1e9,
        "in_peak_na": measure.harmonics(time, vector(data, "i(vin_sense)", path), frequency, PERIODS, 1)[0] * 1e9,
    }


# Tolerances of settling: 2 mV on a state node, 5% of the final supply current, and 5 pA on
# the current that the servo's capacitor sets.
def settling(data, path, start=None):
    """Settling time of each judged node, in seconds from start or from 0, and the last of them."""
    time = vector(data, "time", path)
    if start is None:
        start = 0.0
    elif not time[0] <= start < time[-1]:
        raise measure.MeasureError(f"{path}: start {start:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    after = time >= start
    time = time[after]
    settled = {}
    for name in ("z1", "z2", "f2", "bp"):
        settled[name] = measure.settling_time(time, vector(data, f"v({name})", path)[after], 2e-3)
    settled["servo"] = measure.settling_time(time, vector(data, "i(vservo_sense)", path)[after], 5e-12)
    supply = -vector(data, "i(vdd_sense)", path)[after]
    settled["idd"] = measure.settling_time(time, supply, 0.05 * abs(supply[-1]))
    settled = {name: value - start for name, value in settled.items()}
    _, last = measure.worst(settled, "max")
    return last, settled


def startup(folder):
    data, path = transient(folder, "tran.raw")
    last, settled = settling(data, path)
    return {"settle_ms": last * 1e3} | {f"settle_{name}_ms": value * 1e3 for name, value in settled.items()}


def wake(folder):
    """Settling after the code returns from 0, judged as at start-up from the wake edge."""
    data, path = transient(folder, "tran.raw")
    last, settled = settling(data, path, printed(folder, "wake_s"))
    return {"wake_ms": last * 1e3} | {f"wake_{name}_ms": value * 1e3 for name, value in settled.items()}


def overload(folder):
    """Envelope at the end of each step of the input peak, and the least ratio of a step to the one before.

    Each step is read over its last periods, just before the next one starts, and the last step
    over the run's end.
    """
    frequency = printed(folder, "tran_f0_hz")
    starts = [printed(folder, f"step{number}_s") for number in range(1, OVERLOAD_STEPS + 1)]
    data, path = transient(folder, "tran.raw")
    time = vector(data, "time", path)
    ends = starts[1:] + [time[-1]]
    for number, (start, end) in enumerate(zip(starts, ends), 1):
        if end - OFFSET_PERIODS / frequency < start:
            raise measure.MeasureError(f"step {number} from {start:g} to {end:g} s is shorter than {OFFSET_PERIODS} periods")
    envelope_current = vector(data, "i(venv_sense)", path)
    servo_current = vector(data, "i(vservo_sense)", path)
    figures = {}
    envelopes = []
    for number, end in enumerate(ends, 1):
        envelope = measure.mean(time, envelope_current, frequency, OFFSET_PERIODS, end)
        servo = measure.mean(time, servo_current, frequency, OFFSET_PERIODS, end)
        envelopes.append(envelope)
        figures[f"envelope_step{number}_na"] = envelope * 1e9
        figures[f"servo_step{number}_pa"] = servo * 1e12
    figures["envelope_ratio_min"] = measure.least_ratio(envelopes)
    return figures


def burst(folder):
    """Periods of f0 from the burst's end until the envelope, averaged over one period, stays below the idle limit."""
    frequency = printed(folder, "tran_f0_hz")
    start = printed(folder, "burst_start_s")
    end = printed(folder, "burst_end_s")
    data, path = transient(folder, "tran.raw")
    time = vector(data, "time", path)
    envelope = vector(data, "i(venv_sense)", path)
    servo = vector(data, "i(vservo_sense)", path)
    recovery = measure.recovery_time(time, envelope, frequency, RECOVERY_LEVEL, end)
    before = measure.mean(time, servo, frequency, OFFSET_PERIODS, start)
    return {
        "burst_recovery_periods": recovery * frequency,
        "envelope_burst_na": measure.mean(time, envelope, frequency, OFFSET_PERIODS, end) * 1e9,
        "servo_before_pa": before * 1e12,
        "servo_shift_pa": (measure.mean(time, servo, frequency, OFFSET_PERIODS, end) - before) * 1e12,
        "servo_after_pa": measure.mean(time, servo, frequency, OFFSET_PERIODS) * 1e12,
    }


KINDS = {"ac": ac, "tune": tune, "codes": codes, "thd": thd, "noise": noise, "channel": channel, "startup": startup,
         "wake": wake, "offset": offset, "envelope": envelope, "overload": overload, "burst": burst}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in KINDS:
        print(f"usage: post.py {{{'|'.join(KINDS)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = KINDS[argv[1]](folder)
    except (raw.RawError, measure.MeasureError) as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
