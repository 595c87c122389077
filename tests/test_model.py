import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
from pbs_model import Channel, Parameters, exit_schedule, gain_change, nominal_gain  # noqa: E402


def parameters(**changes):
    values = dict(
        rin=[160e3, 80e3, 40e3, 20e3, 10e3],
        rf=640e3,
        cf=1e-16,
        c_vg=1e-16,
        ota_gain=1e7,
        ota_gbw=1e12,
        ota_p2=1e14,
        r_slow=1.2e9,
        r_fast=30e6,
        c_int=10e-12,
        gm=[15.6e-6] * 5,
    )
    values.update(changes)
    return Parameters(**values)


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

