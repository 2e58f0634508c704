import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pawl import raw

CASES = Path(__file__).resolve().parent / "cases"
POST = Path(__file__).resolve().parent.parent / "python" / "pawl" / "post.py"

# Elements of the ideal biquad in tests/cases
C = 10e-12
GM = 62.83185e-9
G1 = 31.41593e-9
GS = 1 / 100e6
KT4 = 4 * 1.380649e-23 * 300.15


def simulate(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    for name in (deck, "rc_biquad.spice"):
        shutil.copy(CASES / name, folder / name)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def post(kind, folder):
    done = subprocess.run([sys.executable, str(POST), kind, str(folder)], capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        if line.startswith("noise contributor "):
            words = line.split()
            figures["contributor " + words[3]] = float(words[4])
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


@pytest.fixture(scope="module")
def full(tmp_path_factory):
    return simulate("rc_biquad_full.sp", tmp_path_factory.mktemp("full"))


@pytest.fixture(scope="module")
def half(tmp_path_factory):
    return simulate("rc_biquad_half.sp", tmp_path_factory.mktemp("half"))


def expected(gm1):
    f0 = math.sqrt(gm1 * GM) / (2 * math.pi * C)
    q = math.sqrt(gm1 * GM) / (G1 + GS)
    return f0, q


def test_rc_biquad_f0_q_and_gain(full):
    code, figures, _ = post("ac", full)
    f0, q = expected(GM)
    assert code == 0
    assert figures["f0_hz"] == pytest.approx(f0, rel=2e-3)
    assert figures["q"] == pytest.approx(q, rel=3e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(G1 / (G1 + GS)), abs=0.02)


def test_halved_gm_lowers_f0_and_q_by_root_two(full, half):
    _, whole, _ = post("ac", full)
    _, halved, _ = post("ac", half)
    assert whole["f0_hz"] / halved["f0_hz"] == pytest.approx(math.sqrt(2), rel=3e-3)
    assert whole["q"] / halved["q"] == pytest.approx(math.sqrt(2), rel=5e-3)
    assert halved["f0_hz"] == pytest.approx(expected(GM / 2)[0], rel=2e-3)


def test_rc_biquad_noise_matches_hand_result(full):
    frequency = np.geomspace(100, 20e3, 20001)
    s = 2j * np.pi * frequency
    denominator = s * s * C * C + s * C * (G1 + GS) + GM * GM
    source = KT4 * GS * np.abs(G1 * s * C / denominator) ** 2
    own = KT4 * G1 * np.abs((s * s * C * C + s * C * GS + GM * GM) / denominator) ** 2
    rms = math.sqrt(np.trapezoid(source + own, frequency))
    peak_gain = G1 / (G1 + GS)
    code, figures, _ = post("noise", full)
    assert code == 0
    assert figures["noise_in_pa"] == pytest.approx(rms / peak_gain * 1e12, rel=0.01)
    assert figures["dr_db"] == pytest.approx(20 * math.log10(1e-9 * peak_gain / rms), abs=0.05)
    from_source = math.sqrt(np.trapezoid(source, frequency)) / peak_gain * 1e12
    from_r1 = math.sqrt(np.trapezoid(own, frequency)) / peak_gain * 1e12
    assert figures["contributor r1"] == pytest.approx(from_r1, rel=0.02)
    assert figures["contributor rsource"] == pytest.approx(from_source, rel=0.02)


def test_binary_and_ascii_raw_agree(tmp_path):
    deck = tmp_path / "both.sp"
    deck.write_text("* raw formats\nv1 a 0 dc 0 sin(0 1 1k)\nr1 a b 1k\nc1 b 0 100n\n.control\ntran 10u 2m\n"
                    "write bin.raw v(b)\nset filetype=ascii\nwrite asc.raw v(b)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    binary, ascii = raw.read(tmp_path / "bin.raw"), raw.read(tmp_path / "asc.raw")
    assert np.allclose(binary["v(b)"], ascii["v(b)"], rtol=1e-12, atol=1e-15)


def test_garbled_raw_fails_with_a_message(tmp_path):
    shutil.copy(CASES / "garbled_ac.txt", tmp_path / "ac.raw")
    code, figures, message = post("ac", tmp_path)
    assert code != 0 and figures == {}
    assert "garbled" in message or "unreadable" in message or "cut short" in message


def test_cut_binary_raw_fails(full, tmp_path):
    data = (full / "ac.raw").read_bytes()
    (tmp_path / "ac.raw").write_bytes(data[: len(data) - 100])
    code, figures, message = post("ac", tmp_path)
    assert code != 0 and figures == {}
    assert "cut short" in message


def test_missing_raw_fails_with_a_message(tmp_path):
    code, figures, message = post("ac", tmp_path)
    assert code != 0 and figures == {}
    assert "no such raw file" in message


def test_missing_printed_frequency_fails(full, tmp_path):
    shutil.copy(full / "ac.raw", tmp_path / "tran.raw")
    (tmp_path / "run.log").write_text("nothing printed here\n")
    code, figures, message = post("thd", tmp_path)
    assert code != 0 and figures == {}
    assert "tran_f0_hz" in message


def test_run_folders_of_a_bench_are_sorted(tmp_path):
    from pawl.post import runs

    for name in ("tt_code_31.0", "tt_code_4.0", "ff_hot"):
        (tmp_path / "spec" / "ac" / name).mkdir(parents=True)
    (tmp_path / "spec" / "ac" / "values.txt").write_text("")
    found = [path.name for path in runs(tmp_path, "ac")]
    assert found == ["ff_hot", "tt_code_31.0", "tt_code_4.0"]


def test_no_run_folders_fails(tmp_path):
    from pawl.measure import MeasureError
    from pawl.post import runs

    with pytest.raises(MeasureError, match="no ac runs"):
        runs(tmp_path, "ac")
    (tmp_path / "spec" / "ac").mkdir(parents=True)
    with pytest.raises(MeasureError, match="no ac runs"):
        runs(tmp_path, "ac")
