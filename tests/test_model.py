import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import extract  # noqa: E402
from channel_parameters import parameters  # noqa: E402
from pbs_model import Channel, exit_modes, exit_schedule, gain_change, nominal_gain  # noqa: E402


def test_nominal_gain_codes():
    assert [nominal_gain(code) for code in range(8)] == [4, 8, 16, 32, 64, 64, 64, 64]


def test_servo_corner_equation():
    model = Channel(parameters())
    expected = 640e3 * 15.6e-6 / (2 * math.pi * 1.2e9 * 10e-12)
    assert model.servo_corner(0) == pytest.approx(expected, rel=1e-12)
    assert model.servo_corner(0, fast=True) == pytest.approx(expected * 40, rel=1e-12)


def test_servo_corner_follows_each_code_gm():
    model = Channel(parameters(gm=[10e-6, 11e-6, 12e-6, 13e-6, 20e-6]))
    assert model.servo_corner(4) / model.servo_corner(0) == pytest.approx(2.0)


def test_ideal_amplifier_gives_nominal_gain():
    model = Channel(parameters())
    for code in range(5):
        assert model.gain_error_db(code) == pytest.approx(0.0, abs=1e-4)


def test_finite_gain_lowers_gain():
    model = Channel(parameters(ota_gain=650.0, ota_gbw=1e9))
    # 1/(1 + 1/(A*beta)) with beta = 10k/650k at code 4
    expected = 20 * math.log10(1 / (1 + 65 / 650))
    assert model.gain_error_db(4, freq=1.0) == pytest.approx(expected, abs=1e-3)


def test_bandwidth_of_feedback_capacitor():
    model = Channel(parameters(cf=0.25e-12))
    expected = 1 / (2 * math.pi * 640e3 * 0.25e-12)
    assert model.bandwidth(4) == pytest.approx(expected, rel=0.01)


def test_step_response_decays_with_servo_corner():
    model = Channel(parameters())
    time, output = model.step_response(4, 0.04, duration=20e-3)
    tau = 1 / (2 * math.pi * model.servo_corner(4))
    assert output[0] == pytest.approx(64 * 0.04, rel=1e-6)
    index = np.searchsorted(time, tau)
    assert output[index] == pytest.approx(64 * 0.04 / math.e, rel=0.01)


# TIME-VARYING SERVO

CORNERS = [12e3, 4e3, 1.2e3, 400.0, 140.0]


def test_exit_schedule_steps_at_the_clocks():
    corner_at = exit_schedule(32, CORNERS)
    clock = 4e-6
    assert corner_at(-1e-6) == 140.0
    assert corner_at(0.0) == 12e3
    assert corner_at(32 * clock - 1e-9) == 12e3
    assert corner_at(32 * clock + 1e-9) == 4e3
    assert corner_at(48 * clock + 1e-9) == 1.2e3
    assert corner_at(64 * clock + 1e-9) == 400.0
    assert corner_at(80 * clock + 1e-9) == 140.0


def test_exit_schedule_count_zero_stays_slow():
    corner_at = exit_schedule(0, CORNERS)
    assert corner_at(0.0) == corner_at(1e-4) == 140.0


def test_exit_schedule_rejects_short_list():
    with pytest.raises(ValueError):
        exit_schedule(32, CORNERS[:4])


def test_gain_change_decays_at_the_corner():
    corner = 1e3
    time, vout = gain_change(4.0, 64.0, 0.01, lambda t: corner, 2e-3, step=0.05e-6)
    expected = 0.6 * np.exp(-2 * np.pi * corner * time)
    assert np.max(np.abs(vout - expected)) < 2e-3


@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_gain_change_sign_follows_offset(offset):
    _, vout = gain_change(4.0, 64.0, offset, lambda t: 1e3, 1e-4)
    assert np.sign(vout[0]) == np.sign(offset)
    assert abs(vout[0]) == pytest.approx(60 * abs(offset), rel=1e-9)


def test_gain_change_clips():
    _, vout = gain_change(4.0, 64.0, 0.04, lambda t: 10.0, 1e-4)
    assert np.max(vout) == pytest.approx(1.4)


def test_exit_modes_start_late():
    mode_at = exit_modes(32, start=12e-6)
    clock = 4e-6
    assert mode_at(11e-6) == 4
    assert mode_at(12e-6) == 0
    assert mode_at(12e-6 + 32 * clock + 1e-9) == 1
    assert mode_at(12e-6 + 80 * clock + 1e-9) == 4


def test_gain_change_waits_for_start():
    time, vout = gain_change(4.0, 64.0, 0.01, lambda t: 1e3, 1e-4, start=20e-6)
    assert np.max(np.abs(vout[time < 20e-6])) == pytest.approx(0.0, abs=1e-12)
    assert vout[np.searchsorted(time, 20e-6)] == pytest.approx(0.6, rel=1e-3)


def test_gain_change_lag_limits():
    def corner_at(t):
        return 100.0 if t < 1e-6 else 1e4

    _, instant = gain_change(4.0, 64.0, 0.01, corner_at, 1e-4)
    _, quick = gain_change(4.0, 64.0, 0.01, corner_at, 1e-4, lag_at=lambda t: 1e-9 + 0.1e-6)
    _, frozen = gain_change(4.0, 64.0, 0.01, corner_at, 1e-4, lag_at=lambda t: 1e3)
    _, slow = gain_change(4.0, 64.0, 0.01, lambda t: 100.0, 1e-4)
    assert np.max(np.abs(quick - instant)) < 2e-3
    assert np.max(np.abs(frozen - slow)) < 1e-6


def test_gain_change_lag_moves_log_corner():
    # ln f_hp covers 1 - 1/e of its way in one time constant
    tau = 20e-6

    def corner_at(t):
        return 100.0 if t <= 0 else 1e4

    time, vout = gain_change(4.0, 64.0, 1e-3, corner_at, 2 * tau, lag_at=lambda t: tau, step=0.01e-6,
                             clip=10.0)
    share_rate = np.diff(64e-3 - vout) / 0.01e-6
    corner = share_rate / (2 * np.pi * vout[:-1])
    index = np.searchsorted(time, tau)
    expected = np.exp(np.log(100.0) + (np.log(1e4) - np.log(100.0)) * (1 - np.exp(-1)))
    assert corner[0] == pytest.approx(100.0, rel=1e-2)
    assert corner[index] == pytest.approx(expected, rel=2e-2)


def test_corners_of_each_mode():
    model = Channel(parameters(r_fast=10e6, r_steps=[40e6, 120e6, 400e6], r_slow=1.2e9))
    base = 640e3 * 15.6e-6 / (2 * math.pi * 10e-12)
    expected = [base / r for r in (10e6, 40e6, 120e6, 400e6, 1.2e9)]
    assert model.corners(4) == pytest.approx(expected, rel=1e-12)


def test_corners_need_exit_steps():
    with pytest.raises(ValueError):
        Channel(parameters()).corners(4)


# OFFSET

def offset_model(**changes):
    return Channel(parameters(int_gain=1000.0, **changes))


def test_loop_gain_dc():
    assert offset_model().loop_gain_dc(4) == pytest.approx(1000.0 * 15.6e-6 * 640e3)


def test_loop_gain_needs_integrator_gain():
    with pytest.raises(ValueError):
        Channel(parameters()).loop_gain_dc(4)


def test_offset_is_integrator_offset_without_input():
    assert offset_model().output_offset(2e-3, 0.0, 0.0, vin=0.0) == pytest.approx(2e-3, rel=1e-12)


@pytest.mark.parametrize("vin", [0.04, -0.04])
def test_offset_residue_opposes_input(vin):
    model = offset_model()
    loop = 1000.0 * 15.6e-6 * 640e3
    # the channel inverts, so +40 mV leaves the output slightly negative
    assert model.output_offset(0.0, 0.0, 0.0, vin=vin) == pytest.approx(-64 * vin / loop, rel=1e-9)


def test_offset_terms_of_amplifier_and_injector():
    model = offset_model()
    loop = 1000.0 * 15.6e-6 * 640e3
    assert model.output_offset(0.0, 1e-3, 0.0, vin=0.0) == pytest.approx(65e-3 / loop, rel=1e-9)
    assert model.output_offset(0.0, 0.0, 1e-7, vin=0.0) == pytest.approx(640e3 * 1e-7 / loop, rel=1e-9)


def test_offset_statistics_add_independent_terms():
    model = Channel(parameters(int_gain=1.0, gm=[1 / 640e3] * 5))
    # T0 = 1, so the amplifier's term has coefficient 65 and the injector's Rf
    samples = dict(vos_int=[-3e-3, 3e-3, -3e-3, 3e-3], vos_ota=[1e-5, 1e-5, -1e-5, -1e-5],
                   ioff_inj=[0.0, 0.0, 0.0, 0.0])
    mean, sigma, bound = model.offset_statistics(samples, vin=0.0)
    sigma_int = np.std(samples["vos_int"], ddof=1)
    sigma_ota = np.std(samples["vos_ota"], ddof=1)
    assert mean == pytest.approx(0.0, abs=1e-15)
    assert sigma == pytest.approx(math.hypot(sigma_int, 65 * sigma_ota), rel=1e-9)
    assert bound == pytest.approx(3 * sigma, rel=1e-9)


def test_offset_statistics_negative_mean():
    model = offset_model()
    samples = dict(vos_int=[-5e-3, -4e-3, -6e-3], vos_ota=[0.0] * 3, ioff_inj=[0.0] * 3)
    mean, sigma, bound = model.offset_statistics(samples, vin=0.0)
    assert mean == pytest.approx(-5e-3, rel=1e-9)
    assert sigma == pytest.approx(1e-3, rel=1e-9)
    assert bound == pytest.approx(8e-3, rel=1e-9)


# BLOCK FIGURES


def test_read_figures():
    text = "noise\nx_a0 = 13939.1\nx_gbw               =  4.810028e+07\nother = 3\n"
    assert extract.read_figures("ota", text) == {"x_a0": 13939.1, "x_gbw": 4.810028e7}


@pytest.mark.parametrize("line", ["x_a0 = 1.2.3", "x_a0 = ", "x_a0 = 1 = 2"])
def test_read_figures_garbled(line):
    with pytest.raises(extract.ExtractError):
        extract.read_figures("ota", line + "\n")


def test_checked_missing_and_not_finite():
    extract.checked("ota", {"x_a0": 1.0}, ["x_a0"])
    with pytest.raises(extract.ExtractError):
        extract.checked("ota", {"x_a0": 1.0}, ["x_a0", "x_gbw"])
    with pytest.raises(extract.ExtractError):
        extract.checked("ota", {"x_a0": float("nan")}, ["x_a0"])


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n")
    text = open(extract.mismatch_header(str(tmp_path), str(header), 7)).read()
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".option seed=7 reltol=1e-4\n" in text
    assert "MC_MM_SWITCH=0" not in text


def test_mismatch_header_without_switch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp 27\n")
    with pytest.raises(extract.ExtractError):
        extract.mismatch_header(str(tmp_path), str(header), 7)
