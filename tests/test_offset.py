import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

POST = Path(__file__).resolve().parent.parent / "python" / "pawl" / "post.py"

F0 = 1000.0
PEDESTAL = 12e-12


def write_raw(path, vectors):
    """An ngspice ASCII raw file of one transient plot; the first vector is time."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'current'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def post(kind, folder):
    done = subprocess.run([sys.executable, str(POST), kind, str(folder)], capture_output=True, text=True, timeout=60)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stderr


# OFFSET
def offset_case(folder, small=0.1e-9, large=0.2e-9, pedestal=PEDESTAL, servo=-2e-12):
    """One run of three 8-period parts at F0: no input, then tones of peak small and large."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(f"some output\ntran_f0_hz = {F0}\ntone_small_s = {8 / F0}\ntone_large_s = {16 / F0}\n")
    time = np.linspace(0, 24 / F0, 24001)
    peak = np.select([time < 8 / F0, time < 16 / F0], [0.0, small], large)
    sine = np.sin(2 * np.pi * F0 * time)
    write_raw(folder / "tran.raw", {
        "time": time,
        "i(venv_sense)": pedestal + peak * np.abs(sine),
        "i(vbp_sense)": 0.3 * peak * sine,
        "i(vservo_sense)": np.full_like(time, servo),
    })
    return folder


def test_idle_and_step_of_known_tones(tmp_path):
    code, figures, _ = post("offset", offset_case(tmp_path))
    assert code == 0
    assert figures["idle_envelope_pa"] == pytest.approx(12.0, rel=1e-6)
    assert figures["small_step_pa"] == pytest.approx(2 / math.pi * 100, rel=1e-3)
    assert figures["servo_idle_pa"] == pytest.approx(-2.0, rel=1e-6)


def test_doubled_tones_double_the_step(tmp_path):
    _, single, _ = post("offset", offset_case(tmp_path / "single"))
    _, double, _ = post("offset", offset_case(tmp_path / "double", 0.2e-9, 0.4e-9))
    assert double["small_step_pa"] / single["small_step_pa"] == pytest.approx(2, rel=1e-3)
    assert double["idle_envelope_pa"] == pytest.approx(single["idle_envelope_pa"], rel=1e-9)


def test_swapped_tones_give_a_negative_step(tmp_path):
    code, figures, _ = post("offset", offset_case(tmp_path, 0.2e-9, 0.1e-9))
    assert code == 0
    assert figures["small_step_pa"] == pytest.approx(-2 / math.pi * 100, rel=1e-3)


def test_missing_run_fails(tmp_path):
    folder = offset_case(tmp_path)
    (folder / "tran.raw").unlink()
    code, figures, message = post("offset", folder)
    assert code != 0 and figures == {}
    assert "no such raw file" in message


def test_garbled_tone_fails(tmp_path):
    folder = offset_case(tmp_path)
    text = (folder / "tran.raw").read_text().replace("\n 3\t", "\n 3\tx", 1)
    (folder / "tran.raw").write_text(text)
    code, figures, message = post("offset", folder)
    assert code != 0 and figures == {}
    assert "unreadable" in message


def test_missing_frequency_fails(tmp_path):
    folder = offset_case(tmp_path)
    (folder / "run.log").write_text("nothing printed here\n")
    code, figures, message = post("offset", folder)
    assert code != 0 and figures == {}
    assert "tran_f0_hz" in message


def test_missing_tone_start_fails(tmp_path):
    folder = offset_case(tmp_path)
    (folder / "run.log").write_text(f"tran_f0_hz = {F0}\ntone_small_s = {8 / F0}\n")
    code, figures, message = post("offset", folder)
    assert code != 0 and figures == {}
    assert "tone_large_s" in message


def test_negative_idle_envelope_fails(tmp_path):
    code, figures, message = post("offset", offset_case(tmp_path, pedestal=-1e-12))
    assert code != 0 and figures == {}
    assert "not positive" in message


# START-UP
def startup_case(folder, node_tau, servo_tau):
    """State nodes rise to 0.6 V and the servo's current falls from 500 pA, each exponentially."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.linspace(0, 40e-3, 40001)
    node = 0.6 * (1 - np.exp(-time / node_tau))
    write_raw(folder / "tran.raw", {
        "time": time,
        "i(vdd_sense)": np.full_like(time, -100e-9),
        "i(vservo_sense)": -3e-12 + 500e-12 * np.exp(-time / servo_tau),
        "v(z1)": node, "v(z2)": node, "v(f2)": node, "v(bp)": node,
    })
    return folder


@pytest.mark.parametrize("node_tau, servo_tau", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_startup_takes_the_later_of_nodes_and_servo(tmp_path, node_tau, servo_tau):
    code, figures, _ = post("startup", startup_case(tmp_path, node_tau, servo_tau))
    node_ms = node_tau * math.log(0.6 / 2e-3) * 1e3
    servo_ms = servo_tau * math.log(500 / 5) * 1e3
    assert code == 0
    assert figures["settle_z1_ms"] == pytest.approx(node_ms, rel=2e-3)
    assert figures["settle_servo_ms"] == pytest.approx(servo_ms, rel=2e-3)
    assert figures["settle_ms"] == pytest.approx(max(node_ms, servo_ms), rel=2e-3)


def test_startup_without_the_servo_current_fails(tmp_path):
    folder = startup_case(tmp_path, 1e-3, 1e-3)
    text = (folder / "tran.raw").read_text().replace("i(vservo_sense)", "i(vother)")
    (folder / "tran.raw").write_text(text)
    code, figures, message = post("startup", folder)
    assert code != 0 and figures == {}
    assert "i(vservo_sense)" in message


# ENVELOPE
def envelope_case(folder, peak, gain=1.0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(f"tran_f0_hz = {F0}\n")
    time = np.linspace(0, 8 / F0, 8001)
    sine = np.sin(2 * np.pi * F0 * time)
    write_raw(folder / "tran.raw", {
        "time": time,
        "i(vbp_sense)": gain * peak * sine,
        "i(venv_sense)": PEDESTAL + gain * peak * np.abs(sine),
        "i(vin_sense)": peak * sine,
    })
    return folder


def test_envelope_of_a_known_tone(tmp_path):
    code, figures, _ = post("envelope", envelope_case(tmp_path, 1e-9))
    assert code == 0
    assert figures["envelope_na"] == pytest.approx(2 / math.pi + 0.012, rel=1e-3)
    assert figures["in_peak_na"] == pytest.approx(1.0, rel=1e-3)


def test_envelope_follows_a_doubled_gain_but_not_the_input(tmp_path):
    _, single, _ = post("envelope", envelope_case(tmp_path / "single", 1e-9))
    _, double, _ = post("envelope", envelope_case(tmp_path / "double", 1e-9, gain=2.0))
    assert (double["envelope_na"] - 0.012) / (single["envelope_na"] - 0.012) == pytest.approx(2, rel=1e-3)
    assert double["in_peak_na"] == pytest.approx(single["in_peak_na"], rel=1e-9)


def test_envelope_without_its_run_fails(tmp_path):
    folder = envelope_case(tmp_path, 1e-9)
    (folder / "tran.raw").unlink()
    code, figures, message = post("envelope", folder)
    assert code != 0 and figures == {}
    assert "no such raw file" in message


# WAKE
def wake_case(folder, node_tau, servo_tau, wake_s=30e-3):
    """Parked values until wake_s, then the same exponential settling as in startup_case."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(f"idle_code0_pa = 0.5\nwake_s = {wake_s}\n")
    time = np.linspace(0, wake_s + 25e-3, 55001)
    after = np.maximum(time - wake_s, 0)
    parked = time < wake_s
    node = np.where(parked, 0.2, 0.6 - 0.4 * np.exp(-after / node_tau))
    write_raw(folder / "tran.raw", {
        "time": time,
        "i(vdd_sense)": np.where(parked, -5e-9, -100e-9),
        "i(vservo_sense)": np.where(parked, 0.0, -3e-12 + 500e-12 * np.exp(-after / servo_tau)),
        "v(z1)": node, "v(z2)": node, "v(f2)": node, "v(bp)": node,
    })
    return folder


@pytest.mark.parametrize("node_tau, servo_tau", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_wake_counts_from_the_wake_edge(tmp_path, node_tau, servo_tau):
    code, figures, _ = post("wake", wake_case(tmp_path, node_tau, servo_tau))
    node_ms = node_tau * math.log(0.4 / 2e-3) * 1e3
    servo_ms = servo_tau * math.log(500 / 5) * 1e3
    assert code == 0
    assert figures["wake_z1_ms"] == pytest.approx(node_ms, rel=2e-3)
    assert figures["wake_servo_ms"] == pytest.approx(servo_ms, rel=2e-3)
    assert figures["wake_ms"] == pytest.approx(max(node_ms, servo_ms), rel=2e-3)
    assert figures["wake_idd_ms"] == pytest.approx(0, abs=2e-3)


def test_doubled_time_constants_double_the_wake(tmp_path):
    _, single, _ = post("wake", wake_case(tmp_path / "single", 0.5e-3, 1e-3))
    _, double, _ = post("wake", wake_case(tmp_path / "double", 1e-3, 2e-3))
    assert double["wake_ms"] / single["wake_ms"] == pytest.approx(2, rel=3e-3)


def test_wake_without_its_edge_fails(tmp_path):
    folder = wake_case(tmp_path, 1e-3, 2e-3)
    (folder / "run.log").write_text("idle_code0_pa = 0.5\n")
    code, figures, message = post("wake", folder)
    assert code != 0 and figures == {}
    assert "wake_s" in message


def test_wake_edge_after_the_run_fails(tmp_path):
    folder = wake_case(tmp_path, 1e-3, 2e-3)
    (folder / "run.log").write_text("wake_s = 0.1\n")
    code, figures, message = post("wake", folder)
    assert code != 0 and figures == {}
    assert "outside the run" in message


def test_wake_that_never_settles_fails(tmp_path):
    code, figures, message = post("wake", wake_case(tmp_path, 1e-3, 20e-3))
    assert code != 0 and figures == {}
    assert "not settled" in message
