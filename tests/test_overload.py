import math

import numpy as np
import pytest

from test_offset import post, write_raw

F0 = 1000.0
PEDESTAL = 12e-12
STEP_PERIODS = 8


# OVERLOAD STEPS
def overload_case(folder, envelopes, servo=5e-12):
    """Five steps of STEP_PERIODS periods at F0 after two idle periods, each with a flat envelope."""
    folder.mkdir(parents=True, exist_ok=True)
    starts = [(2 + STEP_PERIODS * index) / F0 for index in range(5)]
    (folder / "run.log").write_text(f"tran_f0_hz = {F0}\n" + "".join(f"step{index + 1}_s = {start}\n"
                                                                     for index, start in enumerate(starts)))
    time = np.linspace(0, (2 + 5 * STEP_PERIODS) / F0, 42001)
    envelope = np.full_like(time, PEDESTAL)
    for start, value in zip(starts, envelopes):
        envelope[time >= start] = value
    write_raw(folder / "tran.raw", {
        "time": time,
        "i(venv_sense)": envelope,
        "i(vservo_sense)": np.full_like(time, servo),
        "v(in)": np.full_like(time, 0.33),
    })
    return folder


def test_doubling_steps_give_a_ratio_of_two(tmp_path):
    code, figures, _ = post("overload", overload_case(tmp_path, [0.1e-9, 0.2e-9, 0.4e-9, 0.8e-9, 1.6e-9]))
    assert code == 0
    assert figures["envelope_ratio_min"] == pytest.approx(2, rel=1e-9)
    assert figures["envelope_step5_na"] == pytest.approx(1.6, rel=1e-9)
    assert figures["servo_step3_pa"] == pytest.approx(5, rel=1e-9)


@pytest.mark.parametrize("envelopes, least", [
    ([0.1e-9, 0.3e-9, 0.15e-9, 0.6e-9, 1.2e-9], 0.5),
    ([0.1e-9, 0.3e-9, 0.9e-9, 2.7e-9, 0.9e-9], 1 / 3),
    ([0.1e-9, 0.12e-9, 0.6e-9, 3e-9, 30e-9], 1.2),
])
def test_least_ratio_is_found_wherever_it_lies(tmp_path, envelopes, least):
    code, figures, _ = post("overload", overload_case(tmp_path, envelopes))
    assert code == 0
    assert figures["envelope_ratio_min"] == pytest.approx(least, rel=1e-5)


def test_missing_step_start_fails(tmp_path):
    folder = overload_case(tmp_path, [0.1e-9, 0.2e-9, 0.4e-9, 0.8e-9, 1.6e-9])
    text = (folder / "run.log").read_text().replace("step4_s", "step_4")
    (folder / "run.log").write_text(text)
    code, figures, message = post("overload", folder)
    assert code != 0 and figures == {}
    assert "step4_s" in message


def test_steps_out_of_order_fail(tmp_path):
    folder = overload_case(tmp_path, [0.1e-9, 0.2e-9, 0.4e-9, 0.8e-9, 1.6e-9])
    text = (folder / "run.log").read_text().replace(f"step3_s = {18 / F0}", f"step3_s = {30 / F0}")
    (folder / "run.log").write_text(text)
    code, figures, message = post("overload", folder)
    assert code != 0 and figures == {}
    assert "shorter than" in message


def test_garbled_overload_run_fails(tmp_path):
    folder = overload_case(tmp_path, [0.1e-9, 0.2e-9, 0.4e-9, 0.8e-9, 1.6e-9])
    text = (folder / "tran.raw").read_text().replace("\n 7\t", "\n 7\tx", 1)
    (folder / "tran.raw").write_text(text)
    code, figures, message = post("overload", folder)
    assert code != 0 and figures == {}
    assert "unreadable" in message


def test_a_step_without_envelope_fails(tmp_path):
    code, figures, message = post("overload", overload_case(tmp_path, [0.1e-9, 0.2e-9, 0.0, 0.8e-9, 1.6e-9]))
    assert code != 0 and figures == {}
    assert "not positive" in message


# BURST
def burst_case(folder, tau, burst=1e-9, stay=16, servo=-2e-12, frequency=F0):
    """A burst from 3 to 23 periods, then an envelope that decays from burst with time constant tau."""
    folder.mkdir(parents=True, exist_ok=True)
    start, end = 3 / frequency, 23 / frequency
    (folder / "run.log").write_text(f"tran_f0_hz = {frequency}\nburst_start_s = {start}\nburst_end_s = {end}\n")
    time = np.linspace(0, end + stay / frequency, 200001)
    envelope = np.where(time < start, PEDESTAL, burst)
    after = time >= end
    envelope[after] = PEDESTAL + burst * np.exp(-(time[after] - end) / tau)
    write_raw(folder / "tran.raw", {
        "time": time,
        "i(venv_sense)": envelope,
        "i(vservo_sense)": np.full_like(time, servo),
        "v(in)": np.full_like(time, 0.33),
    })
    return folder


def expected_periods(tau, burst=1e-9, level=25e-12):
    """The mean over one period T of PEDESTAL + burst exp(-t/tau) falls to level at this t, in periods."""
    period = 1 / F0
    factor = (math.exp(period / tau) - 1) * tau / period
    return tau * math.log(burst * factor / (level - PEDESTAL)) * F0


@pytest.mark.parametrize("tau", [0.5e-3, 1e-3])
def test_recovery_of_a_known_decay(tmp_path, tau):
    code, figures, _ = post("burst", burst_case(tmp_path, tau))
    assert code == 0
    assert figures["burst_recovery_periods"] == pytest.approx(expected_periods(tau), rel=2e-3)
    assert figures["envelope_burst_na"] == pytest.approx(1.0, rel=1e-6)
    assert figures["servo_shift_pa"] == pytest.approx(0, abs=1e-9)


def test_half_the_frequency_and_twice_the_decay_keep_the_periods(tmp_path):
    _, single, _ = post("burst", burst_case(tmp_path / "single", 1e-3))
    _, double, _ = post("burst", burst_case(tmp_path / "double", 2e-3, frequency=F0 / 2))
    _, slower, _ = post("burst", burst_case(tmp_path / "slower", 2e-3))
    assert double["burst_recovery_periods"] == pytest.approx(single["burst_recovery_periods"], rel=2e-3)
    assert slower["burst_recovery_periods"] == pytest.approx(expected_periods(2e-3), rel=2e-3)
    assert slower["burst_recovery_periods"] > 1.8 * single["burst_recovery_periods"]


def test_an_envelope_that_never_recovers_fails(tmp_path):
    code, figures, message = post("burst", burst_case(tmp_path, 20e-3))
    assert code != 0 and figures == {}
    assert "still above" in message


def test_recovery_too_close_to_the_end_fails(tmp_path):
    code, figures, message = post("burst", burst_case(tmp_path, 1e-3, stay=5))
    assert code != 0 and figures == {}
    assert "fewer than 2 periods" in message


def test_a_burst_without_envelope_fails(tmp_path):
    code, figures, message = post("burst", burst_case(tmp_path, 1e-3, burst=5e-12))
    assert code != 0 and figures == {}
    assert "already below" in message


def test_missing_burst_end_fails(tmp_path):
    folder = burst_case(tmp_path, 1e-3)
    (folder / "run.log").write_text(f"tran_f0_hz = {F0}\nburst_start_s = {3 / F0}\n")
    code, figures, message = post("burst", folder)
    assert code != 0 and figures == {}
    assert "burst_end_s" in message
