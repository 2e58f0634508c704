"""Known answers of the channel model and failures of its command bench.

The RC biquad is the paper's circuit with ideal parts: two capacitors, two transconductors, a
grounded conductance G1 at z1 and followers of unit tracking, so that
D(s) = s^2 C1 C2 + s C2 G1 + gm1 gm2, f0 = sqrt(gm1 gm2 / (C1 C2)) / 2 pi and
Q = sqrt(C1 gm1 gm2 / C2) / G1.
"""

import json
import math

import numpy as np
import pytest

from pawl import model, model_bench

C1 = 10e-12
C2 = 12e-12
GM1 = 2 * math.pi * 1e3 * 10e-12     # S at code 4
GM2 = 1.2 * GM1
G1 = 0.25 * GM1
UNIT = 1e-9                          # A of one DAC unit, so code 4 is 4 nA
FREQUENCY = [1.0, 1e6]


def flat(value, kind="complex"):
    """A table with one bias row that holds value at every frequency."""
    return model.Table([4 * UNIT], FREQUENCY, [[value, value]], kind)


def rc_biquad(gm1=GM1):
    """Parameters of the RC biquad: each gm per ampere of bias, nothing else loading z1 and z2."""
    bias = 4 * UNIT
    nothing = flat(1e-30)
    return model.Parameters(
        corner="tt", temperature=27.0, dac_units=[UNIT] * 5, dac_leakage=0.0,
        c1=C1, c2=C2, c_lead=0.0, c_couple=0.0, c_vref=0.0, source_resistance=1e12,
        gm={"gm1": flat(gm1 / bias), "gm2": flat(GM2 / bias), "g1": flat(G1 / bias), "gq": flat(G1 / bias)},
        tail={name: model.Curve([bias], [2.0]) for name in model.TAIL_NAMES},
        alpha={name: flat(1.0) for name in model.ALPHA_NAMES},
        impedance={name: nothing for name in model.ALPHA_NAMES},
        admittance={name: nothing for name in model.ADMITTANCE_NAMES},
    )


def exact(gm1=GM1):
    f0 = math.sqrt(gm1 * GM2 / (C1 * C2)) / (2 * math.pi)
    return f0, math.sqrt(C1 * gm1 * GM2 / C2) / G1


def test_rc_biquad_characteristic_is_the_papers():
    frequency = np.geomspace(10, 1e5, 7)
    s = 2j * np.pi * frequency
    expected = s ** 2 * C1 * C2 + s * C2 * G1 + GM1 * GM2
    assert np.allclose(model.characteristic(rc_biquad(), 4, frequency), expected, rtol=1e-9, atol=0)


def test_rc_biquad_f0_and_q():
    f0, q, gain_db = model.f0_q(rc_biquad(), 4)
    f0_exact, q_exact = exact()
    assert f0 == pytest.approx(f0_exact, rel=1e-4)
    assert q == pytest.approx(q_exact, rel=1e-3)
    # gq = G1 makes the band-pass gain one at f0
    assert gain_db == pytest.approx(0.0, abs=1e-3)


def test_halved_gm1_moves_f0_and_q_by_one_over_root_two():
    f0, q, _ = model.f0_q(rc_biquad(), 4)
    f0_half, q_half, _ = model.f0_q(rc_biquad(GM1 / 2), 4)
    assert f0_half / f0 == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    # the paper's sensitivity of Q to gm1 is 1/2
    assert q_half / q == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    # a doubled gm1 is not mistaken for a halved one
    f0_double, _, _ = model.f0_q(rc_biquad(2 * GM1), 4)
    assert f0_double / f0 == pytest.approx(math.sqrt(2), rel=1e-3)


def test_code_scales_every_current():
    # gm per ampere of bias: code 8 doubles every gm, so f0 doubles and Q stays
    f0, q, _ = model.f0_q(rc_biquad(), 4)
    f0_8, q_8, _ = model.f0_q(rc_biquad(), 8)
    assert f0_8 / f0 == pytest.approx(2.0, rel=1e-3)
    assert q_8 == pytest.approx(q, rel=1e-3)


def test_bias_current_counts_set_bits_and_leakage():
    parameters = rc_biquad()
    # bit 1 holds two units of 1.05 nA each
    parameters.dac_units = [1e-9, 1.05e-9, 1e-9, 1e-9, 1e-9]
    parameters.dac_leakage = 1e-12
    assert model.bias_current(parameters, 3) == pytest.approx(3.1e-9 + 28e-12)
    with pytest.raises(model.ModelError):
        model.bias_current(parameters, 0)


def test_saved_parameters_load_back(tmp_path):
    path = tmp_path / "model.json"
    rc_biquad().save(path)
    assert model.f0_q(model.load(path), 4)[0] == pytest.approx(exact()[0], rel=1e-4)


def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(model.ModelError, match="no such parameter file"):
        model.load(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"corner\": \"tt\", \"gm\": ")
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load(garbled)
    path = tmp_path / "model.json"
    rc_biquad().save(path)
    data = json.loads(path.read_text())
    del data["gm"]["g1"]
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="no gm figures for g1"):
        model.load(path)


def test_missing_or_garbled_block_raw_file_fails(tmp_path):
    run = model_bench.Run(tmp_path, {})
    with pytest.raises(model_bench.BenchError, match="no such raw file"):
        run.raw("ota_gm_c4.raw")
    (tmp_path / "ota_gm_c4.raw").write_text("Title: ota\nPlotname: AC Analysis\nNo. Variables: x\n")
    with pytest.raises(model_bench.BenchError, match="ota_gm_c4.raw"):
        run.raw("ota_gm_c4.raw")


def test_missing_block_figure_names_its_log(tmp_path):
    run = model_bench.Run(tmp_path, {"ibn_code4": 1e-9})
    assert run.figure("ibn_code4") == 1e-9
    with pytest.raises(model_bench.BenchError, match="no 'ibn_code8' printed"):
        run.figure("ibn_code8")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model_bench.main() == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_dac_units_from_codes():
    # codes 2^bit print ibias; code 0 gives 31 units' leakage
    figures = {"ibias_code0_na": 0.031}
    units = [1.0, 2.2, 4.0, 8.0, 16.0]
    for bit, unit in enumerate(units):
        code = 2 ** bit
        figures[f"ibias_code{code}_na"] = unit + (31 - code) * 0.001
    found, leakage = model_bench.dac_units(model_bench.Run(None, figures))
    assert leakage == pytest.approx(1e-12)
    assert found == pytest.approx([unit / bit_weight * 1e-9 for unit, bit_weight in zip(units, (1, 2, 4, 8, 16))])
