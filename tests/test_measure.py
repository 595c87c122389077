import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


# READ_WRDATA

def test_read_complex_ac_columns():
    data = measure.read_wrdata(case("rc_ac.txt"))
    assert set(data) == {"frequency", "v(out)", "v(in)"}
    freq = data["frequency"]
    assert not np.iscomplexobj(freq)
    assert np.iscomplexobj(data["v(out)"])
    corner = 1 / (2 * math.pi * 1e3 * 159e-9)
    expected = 1 / (1 + 1j * freq / corner)
    assert np.allclose(data["v(out)"], expected, rtol=1e-4)
    assert np.allclose(data["v(in)"], 1.0)


def test_read_real_tran_columns():
    data = measure.read_wrdata(case("rc_tran.txt"))
    assert set(data) == {"time", "v(out)", "v(in)"}
    assert not np.iscomplexobj(data["v(out)"])
    assert np.all(np.diff(data["time"]) > 0)
    assert data["time"][-1] == pytest.approx(2e-3)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "header_only.txt", "no_header.txt",
                                  "short_row.txt", "bad_number.txt", "nan_value.txt"])
def test_read_rejects_bad_files(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(case(name))


# CROSSING

def test_crossing_direction():
    x = np.linspace(0, 2, 201)
    y = 1 - np.abs(x - 1)
    assert measure.crossing(x, y, 0.5, rising=True) == pytest.approx(0.5)
    assert measure.crossing(x, y, 0.5, rising=False) == pytest.approx(1.5)
    assert measure.crossing(x, y, 0.5) == pytest.approx(0.5)


def test_crossing_log_interpolation():
    x = np.array([1.0, 100.0])
    y = np.log10(x)
    assert measure.crossing(x, y, 1.0, log_x=True) == pytest.approx(10.0)
    assert measure.crossing(x, y, 1.0) == pytest.approx(50.5)


def test_crossing_failures():
    x = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.crossing(x, x, 2.0)
    with pytest.raises(MeasureError):
        measure.crossing(x, x, 0.5, rising=False)
    with pytest.raises(MeasureError):
        measure.crossing(x, np.where(x > 0.5, np.nan, x), 0.7)
    with pytest.raises(MeasureError):
        measure.crossing(x[::-1], x, 0.5)
    with pytest.raises(MeasureError):
        measure.crossing([], [], 0.5)


# CORNERS

def band_pass(freq, low, high):
    s = 1j * freq
    return (s / low) / (1 + s / low) / (1 + s / high)


def test_upper_3db_low_pass():
    freq = np.logspace(1, 6, 251)
    mag = 1 / np.sqrt(1 + (freq / 1e3) ** 2)
    assert measure.upper_3db(freq, mag) == pytest.approx(1e3, rel=2e-3)


def test_corners_of_band_pass():
    freq = np.logspace(0, 7, 351)
    response = band_pass(freq, 100.0, 1e5)
    assert measure.lower_3db(freq, response) == pytest.approx(100.0, rel=5e-3)
    assert measure.upper_3db(freq, response) == pytest.approx(1e5, rel=5e-3)


def test_corners_missing():
    freq = np.logspace(1, 6, 251)
    low_pass = 1 / np.sqrt(1 + (freq / 1e3) ** 2)
    with pytest.raises(MeasureError):
        measure.lower_3db(freq, low_pass)
    short = freq < 500
    with pytest.raises(MeasureError):
        measure.upper_3db(freq[short], low_pass[short])
    with pytest.raises(MeasureError):
        measure.upper_3db(freq, np.full_like(freq, np.nan))


# GAIN ERROR

def test_gain_error_sign_and_size():
    assert measure.gain_error_db(64 * 10 ** (0.25 / 20), 64) == pytest.approx(0.25)
    assert measure.gain_error_db(32, 64) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.gain_error_db(-64 + 0j, 64) == pytest.approx(0.0)
    errors = measure.gain_error_db(np.array([4.0, 8.4]), 8)
    assert errors == pytest.approx([-6.0206, 0.4238], abs=1e-4)


def test_gain_error_rejects():
    with pytest.raises(MeasureError):
        measure.gain_error_db(4.0, 0)
    with pytest.raises(MeasureError):
        measure.gain_error_db(float("nan"), 4)
    with pytest.raises(MeasureError):
        measure.gain_error_db(0.0, 4)


# SETTLING

def exponential_step(t, t0, start, final, tau):
    return np.where(t < t0, start, final + (start - final) * np.exp(-(t - t0) / tau))


def test_settling_exponential_both_signs():
    t = np.linspace(0, 2e-3, 4001)
    tau = 100e-6
    expected = tau * math.log(1.0 / 0.05)
    rising = exponential_step(t, 0.2e-3, 0.0, 1.0, tau)
    falling = exponential_step(t, 0.2e-3, 1.0, 0.0, tau)
    assert measure.settling_time(t, rising, 0.2e-3, 1.0, 0.05) == pytest.approx(expected, rel=2e-3)
    assert measure.settling_time(t, falling, 0.2e-3, 0.0, 0.05) == pytest.approx(expected, rel=2e-3)


def test_settling_takes_last_exit():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 10.0])
    v = np.array([0.0, 1.0, 1.2, 1.0, 1.0, 1.0])
    assert measure.settling_time(t, v, 0.0, 1.0, 0.1) == pytest.approx(2.5)
    assert measure.settling_time(t, v, 0.5, 1.0, 0.1) == pytest.approx(2.0)


def test_settling_record_still_moving():
    t = np.linspace(0, 0.35e-3, 701)
    v = exponential_step(t, 0.2e-3, 0.0, 1.0, 100e-6)
    with pytest.raises(MeasureError):
        measure.settling_time(t, v, 0.2e-3, 1.0, 0.05)


def test_settling_record_ends_clamped():
    t = np.linspace(0, 2e-3, 4001)
    v = np.minimum(exponential_step(t, 0.2e-3, 0.0, 1.0, 100e-6), 0.6)
    with pytest.raises(MeasureError):
        measure.settling_time(t, v, 0.2e-3, 1.0, 0.05)


def test_settling_rejects():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.settling_time(t, t, 2.0, 1.0, 0.1)
    with pytest.raises(MeasureError):
        measure.settling_time(t, t, 0.0, 1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.settling_time(t, t, 0.0, float("nan"), 0.1)


# PHASE MARGIN

def test_phase_margin_integrator_and_pole():
    freq = np.logspace(3, 9, 1201)
    s = 2j * math.pi * freq
    unity = 2 * math.pi * 1e6
    loop = unity / s / (1 + s / unity)
    crossover = math.sqrt((math.sqrt(5) - 1) / 2)
    expected = 90 - math.degrees(math.atan(crossover))
    assert measure.phase_margin(freq, loop) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("dc_gain, expected", [(2 * math.sqrt(2), 45.0), (64.0, 180 - 3 * math.degrees(math.atan(math.sqrt(15))))])
def test_phase_margin_three_poles(dc_gain, expected):
    freq = np.logspace(2, 8, 1201)
    loop = dc_gain / (1 + 1j * freq / 1e5) ** 3
    assert measure.phase_margin(freq, loop) == pytest.approx(expected, abs=0.05)


def test_phase_margin_ignores_whole_turn_below_crossing():
    freq = np.logspace(1, 9, 1601)
    s = 2j * math.pi * freq
    unity = 2 * math.pi * 1e6
    loop = unity / s / (1 + s / unity)
    # A full turn of phase between 1 and 10 kHz, as a slower nested loop can give
    turn = np.clip(np.log10(freq / 1e3), 0.0, 1.0)
    turned = loop * np.exp(2j * math.pi * turn)
    expected = 90 - math.degrees(math.atan(math.sqrt((math.sqrt(5) - 1) / 2)))
    assert measure.phase_margin(freq, turned) == pytest.approx(expected, abs=0.05)
    assert measure.phase_margin(freq, np.conj(turned) * loop / np.conj(loop)) == pytest.approx(expected, abs=0.05)


def test_phase_margin_rejects():
    freq = np.logspace(2, 8, 61)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, 0.5 / (1 + 1j * freq / 1e5))
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, np.abs(100 / (1 + 1j * freq / 1e5)))


# DOUBLE INJECTION

def break_point(y, voltage, current):
    """Node voltages and currents of a two-port loop broken by the two probes."""
    y11, y12, y21, y22 = y
    # unknowns: return-side voltage, forward-side voltage, probe current
    matrix = np.array([[-1, 1, 0], [-y11, -y12, -1], [-y21, -y22, 1]], dtype=complex)
    source = np.array([voltage, 0, -current], dtype=complex)
    v_return, v_forward, probe = np.linalg.solve(matrix, source)
    i_return = y11 * v_return + y12 * v_forward
    i_forward = y21 * v_return + y22 * v_forward
    return v_forward, v_return, i_forward, i_return


def probes(y, voltage=1.0, current=1.0):
    v_forward, v_return, _, _ = break_point(y, voltage, 0.0)
    _, _, i_forward, i_return = break_point(y, 0.0, current)
    return v_forward, v_return, i_forward, i_return


def test_double_injection_unilateral_loop():
    rng = np.random.default_rng(5)
    for _ in range(4):
        y11, y12, y22 = rng.normal(size=3) + 1j * rng.normal(size=3)
        y = (y11, y12, 0.0, y22)
        loop = measure.double_injection_loop_gain(*probes(y))
        assert loop[0] == pytest.approx(y12 / (y11 + y22))
        scaled = measure.double_injection_loop_gain(*probes(y, 2.0, 0.3))
        assert scaled[0] == pytest.approx(loop[0])


def test_double_injection_bilateral_loop():
    # 1 + T must vanish with the closed-loop determinant y11 + y12 + y21 + y22.
    rng = np.random.default_rng(6)
    for _ in range(4):
        y = rng.normal(size=4) + 1j * rng.normal(size=4)
        loop = measure.double_injection_loop_gain(*probes(y))
        expected = y.sum() / (y[0] + 2 * y[2] + y[3]) - 1
        assert loop[0] == pytest.approx(expected)


def test_double_injection_rejects():
    with pytest.raises(MeasureError):
        measure.double_injection_loop_gain([1.0, 2.0], [1.0], [1.0, 1.0], [1.0, 1.0])
    with pytest.raises(MeasureError):
        measure.double_injection_loop_gain(0.0, 1.0, 1.0, 1.0)


# TONE AND THD

def uneven_time(periods, freq, points, seed=3):
    rng = np.random.default_rng(seed)
    t = np.sort(rng.uniform(0, periods / freq, points))
    return np.concatenate([[0.0], t, [periods / freq]])


def _tian_runs(forward, source_impedance, load_impedance):
    # Driving side: v_x = -H*v_y - Zo*i. Loaded side: i + I_inj = v_y / Zl.
    load = 1 / (1 + forward + source_impedance / load_impedance)
    current = load / load_impedance
    return load, current, source_impedance * load


def test_tian_matches_return_ratio():
    freq = np.logspace(2, 8, 61)
    s = 2j * np.pi * freq
    forward = 100 / (1 + s / (2 * np.pi * 1e4))
    source_impedance = 1e3 / (1 + s * 1e-6)
    load_impedance = 2e3 + 0 * s
    expected = forward * load_impedance / (load_impedance + source_impedance)
    loop = measure.tian_loop_gain(*_tian_runs(forward, source_impedance, load_impedance))
    assert np.allclose(loop, expected, rtol=1e-9)
    # Unloaded, T is the forward gain itself, not half or twice it
    bare = measure.tian_loop_gain(*_tian_runs(forward, 0 * s, load_impedance))
    assert np.allclose(bare, forward, rtol=1e-9)


def test_tian_phase_margin_known_loop():
    freq = np.logspace(3, 9, 601)
    s = 2j * np.pi * freq
    forward = 1e3 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e7)))
    loop = measure.tian_loop_gain(*_tian_runs(forward, 0 * s + 1e-3, 0 * s + 1e6))
    crossing = np.sqrt(1e7 * 1e7 / 2 * (np.sqrt(1 + 4 * (1e3 * 1e4 / 1e7) ** 2) - 1))
    expected = 180 - np.degrees(np.arctan(crossing / 1e4) + np.arctan(crossing / 1e7))
    assert measure.phase_margin(freq, loop) == pytest.approx(expected, abs=0.5)


def test_tian_rejects():
    with pytest.raises(MeasureError):
        measure.tian_loop_gain([1.0, 2.0], [0.1], [0.2, 0.3])
    with pytest.raises(MeasureError):
        measure.tian_loop_gain([np.nan], [0.1], [0.2])
    with pytest.raises(MeasureError):
        measure.tian_loop_gain([], [], [])


def test_tone_amplitude_phase_dc():
    freq = 10e3
    t = uneven_time(5.3, freq, 6000)
    angle = 2 * math.pi * freq * t
    v = 0.3 + 0.7 * np.sin(angle + math.radians(30)) + 0.05 * np.sin(3 * angle)
    amplitude, phase, dc = measure.tone(t, v, freq)
    assert amplitude == pytest.approx(0.7, abs=2e-3)
    assert phase == pytest.approx(30.0, abs=0.3)
    assert dc == pytest.approx(0.3, abs=2e-3)


def test_tone_rejects():
    t = np.linspace(0, 0.5e-4, 100)
    with pytest.raises(MeasureError):
        measure.tone(t, np.sin(2 * math.pi * 10e3 * t), 10e3)
    with pytest.raises(MeasureError):
        measure.tone(t, np.full_like(t, np.nan), 1e6)


# PERIOD AVERAGE

def test_period_average_removes_tone_and_keeps_step():
    t = np.linspace(0, 2e-3, 20001)
    step = np.where(t >= 1e-3, 0.1, -0.2)
    centres, averages = measure.period_average(t, step + 0.3 * np.sin(2 * np.pi * 1e4 * t), 1e-4)
    early = (centres > 0.2e-3) & (centres < 0.9e-3)
    late = centres > 1.1e-3
    assert np.allclose(averages[early], -0.2, atol=2e-3)
    assert np.allclose(averages[late], 0.1, atol=2e-3)
    crossing = measure.crossing(centres, averages, -0.05, rising=True)
    assert crossing == pytest.approx(1e-3, abs=3e-6)


def test_period_average_wrong_period_leaves_ripple():
    t = np.linspace(0, 2e-3, 20001)
    _, averages = measure.period_average(t, 0.3 * np.sin(2 * np.pi * 1e4 * t), 2e-4 / 3)
    assert np.max(np.abs(averages)) > 0.05


def test_period_average_then_settling():
    t = np.linspace(0, 3e-3, 30001)
    v = 0.5 * np.exp(-t / 4e-4) + 0.3 * np.sin(2 * np.pi * 1e4 * t)
    centres, averages = measure.period_average(t, v, 1e-4)
    settled = measure.settling_time(centres, averages, 0.5e-3, 0.0, 0.05)
    assert settled == pytest.approx(4e-4 * math.log(10) - 0.5e-3, abs=5e-6)


def test_period_average_rejects():
    t = np.linspace(0, 1e-4, 101)
    with pytest.raises(MeasureError):
        measure.period_average(t, np.zeros_like(t), 1e-4)
    with pytest.raises(MeasureError):
        measure.period_average(t, np.zeros_like(t), 0.0)
    with pytest.raises(MeasureError):
        measure.period_average(t, np.full_like(t, np.nan), 1e-5)
    with pytest.raises(MeasureError):
        measure.period_average(t[::-1], np.zeros_like(t), 1e-5)


@pytest.mark.parametrize("third, expected", [(0.01, -40.0), (0.02, -33.979)])
def test_thd_third_harmonic(third, expected):
    freq = 10e3
    t = uneven_time(10.37, freq, 30000)
    angle = 2 * math.pi * freq * (t - 1.234e-5)
    v = 0.9 + np.sin(angle) + third * np.sin(3 * angle + 0.4)
    assert measure.thd_dbc(t, v, freq) == pytest.approx(expected, abs=0.05)


def test_thd_rejects():
    t = np.linspace(0, 0.5e-4, 100)
    with pytest.raises(MeasureError):
        measure.thd_dbc(t, np.sin(2 * math.pi * 10e3 * t), 10e3)
    with pytest.raises(MeasureError):
        measure.thd_dbc([], [], 10e3)


# NOISE

def test_white_noise_band():
    freq = np.logspace(0, 6, 301)
    density = np.full_like(freq, 10e-9)
    expected = 10e-9 * math.sqrt(100e3 - 100)
    assert measure.integrated_noise(freq, density, 100, 100e3) == pytest.approx(expected, rel=1e-9)
    assert measure.integrated_noise(freq, density, 137, 77e3) == pytest.approx(10e-9 * math.sqrt(77e3 - 137), rel=1e-9)


def test_flicker_noise_band():
    freq = np.logspace(0, 6, 601)
    density = 100e-9 / np.sqrt(freq)
    expected = 100e-9 * math.sqrt(math.log(1e5 / 1e2))
    assert measure.integrated_noise(freq, density, 100, 100e3) == pytest.approx(expected, rel=5e-3)


def test_noise_rejects():
    freq = np.logspace(2, 5, 31)
    density = np.full_like(freq, 1e-8)
    with pytest.raises(MeasureError):
        measure.integrated_noise(freq, density, 10, 1e5)
    with pytest.raises(MeasureError):
        measure.integrated_noise(freq, -density, 100, 1e5)
    with pytest.raises(MeasureError):
        measure.integrated_noise(freq, density, 1e4, 1e3)


# WORST

@pytest.mark.parametrize("values", [[0.1, 0.4, -0.2], [0.4, -0.2, 0.1]])
def test_worst_max_min(values):
    assert measure.worst(values, "max") == 0.4
    assert measure.worst(values, "min") == -0.2


@pytest.mark.parametrize("values", [[-0.45, 0.3], [0.3, -0.45]])
def test_worst_abs_keeps_sign(values):
    assert measure.worst(values, "abs") == -0.45
    assert measure.worst(dict(enumerate(values)), "abs") == -0.45


def test_worst_rejects():
    with pytest.raises(MeasureError):
        measure.worst([], "max")
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")], "max")
    with pytest.raises(MeasureError):
        measure.worst([1.0, 2.0], "median")
