import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import extract  # noqa: E402
import measure  # noqa: E402
from channel_parameters import parameters  # noqa: E402
from pbs_model import (BOLTZMANN, NOISE_SOURCES, Channel, NoiseParameters,  # noqa: E402
                       band_rms, thermal_density)

GRID = np.logspace(1, 6, 101)


def quiet(**densities):
    """Block figures at 300 K, every source silent unless given a flat density."""
    flat = {name: [densities.get(name, 0.0)] * GRID.size for name in ("ota", "injector", "pseudores", "integrator")}
    return NoiseParameters(freq=GRID.tolist(), temperature=300.0, **flat)


# INTEGRAL AND 4kTR

def test_white_noise_integral():
    freq = np.logspace(2, 5, 121)
    assert band_rms(freq, np.full(freq.size, 10e-9), 100.0, 100e3) == pytest.approx(10e-9 * math.sqrt(99900), rel=1e-9)


def test_band_rms_matches_the_bench_measure():
    freq = np.logspace(1, 6, 201)
    density = 50e-9 * np.sqrt(1 + 1e3 / freq)
    expected = measure.integrated_noise(freq, density, 100.0, 100e3)
    assert band_rms(freq, density, 100.0, 100e3) == pytest.approx(expected, rel=1e-12)


def test_thermal_density():
    # sqrt(4 * 1.380649e-23 * 300 * 10e3)
    assert thermal_density(10e3, 300.0) == pytest.approx(12.8716e-9, rel=1e-4)


# SOURCES ONE BY ONE

def test_resistors_alone_on_ideal_amplifier():
    model = Channel(parameters())
    density = model.input_noise_density(np.array([10e3]), quiet())
    # 2 * 4kT * (Rin + Rf / 64^2) at 300 K, Rin 10 kohm, Rf 640 kohm
    assert density["total"][0] == pytest.approx(18.345e-9, rel=1e-3)
    assert density["input_resistor"][0] == pytest.approx(math.sqrt(2) * 12.8716e-9, rel=1e-3)
    assert density["feedback_resistor"][0] == pytest.approx(math.sqrt(8 * BOLTZMANN * 300 * 640e3) / 64, rel=1e-3)


def test_resistors_alone_rms_without_servo():
    model = Channel(parameters(gm=[1e-18] * 5))
    assert model.input_noise_vrms(quiet()) == pytest.approx(18.345e-9 * math.sqrt(99900), rel=1e-3)


def test_ota_noise_gain_is_one_plus_rf_over_rin():
    model = Channel(parameters())
    density = model.input_noise_density(np.array([10e3]), quiet(ota=10e-9))
    assert density["ota"][0] == pytest.approx(10e-9 * 65 / 64, rel=1e-3)


def test_injector_current_leaves_through_rf():
    model = Channel(parameters())
    density = model.output_noise_density(np.array([10e3]), quiet(injector=1e-12))
    assert density["injector"][0] == pytest.approx(640e3 * 1e-12, rel=1e-3)


def test_integrator_noise_through_gm_and_rf():
    model = Channel(parameters())
    density = model.output_noise_density(np.array([10e3]), quiet(integrator=40e-9))
    rc = 1.2e9 * 10e-12
    expected = 640e3 * 15.6e-6 * 40e-9 * math.sqrt(1 + 1 / (2 * math.pi * 10e3 * rc) ** 2)
    assert density["integrator"][0] == pytest.approx(expected, rel=1e-3)


def test_integrator_noise_gain_doubles_the_power_at_one_over_rc():
    model = Channel(parameters())
    pole = 1 / (2 * math.pi * 1.2e9 * 10e-12)
    density = model.output_noise_density(np.array([pole]), quiet(integrator=40e-9))
    high_pass = 1 / math.sqrt(1 + (model.servo_corner(4) / pole) ** 2)
    assert density["integrator"][0] == pytest.approx(640e3 * 15.6e-6 * 40e-9 * math.sqrt(2) * high_pass, rel=1e-3)


def test_pseudores_falls_as_one_over_f_above_the_corner():
    model = Channel(parameters())
    current = 5.4e-15
    freq = np.array([1e3, 10e3])
    density = model.output_noise_density(freq, quiet(pseudores=current))["pseudores"]
    integrated = 640e3 * 15.6e-6 * current / (2 * math.pi * freq * 10e-12)
    corner = model.servo_corner(4)
    high_pass = 1 / np.sqrt(1 + (corner / freq) ** 2)
    assert density == pytest.approx(integrated * high_pass, rel=1e-3)
    assert density[0] / density[1] == pytest.approx(10 * high_pass[0], rel=1e-3)


def test_servo_halves_the_power_at_its_corner():
    model = Channel(parameters())
    corner = model.servo_corner(4)
    density = model.output_noise_density(np.array([corner, 10e3]), quiet())["input_resistor"]
    assert density[0] / density[1] == pytest.approx(1 / math.sqrt(2), rel=1e-3)


# ADDING SOURCES

def test_sources_add_in_power():
    model = Channel(parameters())
    freq = np.logspace(2, 5, 31)
    density = model.output_noise_density(freq, quiet(ota=20e-9, injector=1e-12, integrator=30e-9))
    power = sum(density[name] ** 2 for name in NOISE_SOURCES)
    assert density["total"] == pytest.approx(np.sqrt(power), rel=1e-12)


def test_equal_sources_give_root_two():
    model = Channel(parameters(gm=[1e-18] * 5))
    # OTA density chosen so that its output equals the injector's at 10 kHz
    ota = 640e3 * 1e-12 / 65
    density = model.output_noise_density(np.array([10e3]), quiet(ota=ota, injector=1e-12))
    resistors = density["input_resistor"][0] ** 2 + density["feedback_resistor"][0] ** 2
    assert density["ota"][0] == pytest.approx(density["injector"][0], rel=1e-3)
    assert math.sqrt(density["total"][0] ** 2 - resistors) == pytest.approx(math.sqrt(2) * 640e3 * 1e-12, rel=1e-3)


def test_shares_add_in_power_to_the_total():
    model = Channel(parameters())
    shares = model.input_noise_shares(quiet(ota=20e-9, injector=1e-12, pseudores=5e-15, integrator=30e-9))
    assert set(shares) == set(NOISE_SOURCES) | {"total"}
    assert math.sqrt(sum(shares[name] ** 2 for name in NOISE_SOURCES)) == pytest.approx(shares["total"], rel=1e-9)


def test_density_outside_the_block_grid_is_refused():
    model = Channel(parameters())
    with pytest.raises(ValueError):
        model.output_noise_density(np.array([1.0, 1e3]), quiet())


# BLOCK FIGURES FROM FAKE DECK OUTPUTS

def write_density(path, column, values, freq=GRID):
    with open(path, "w") as handle:
        handle.write(f" frequency {column}\n")
        for frequency, value in zip(freq, values):
            handle.write(f" {frequency:.8e} {value} \n")


def fake_decks(monkeypatch, figures=None, files=None):
    """extract.run and the injector sweep replaced by fixed outputs."""
    kelvin = 300.0
    network = math.sqrt(8 * BOLTZMANN * kelvin * (640e3 ** 2 / 10e3 + 640e3))
    outputs = dict(noise_network=("onoise_spectrum", [network] * GRID.size),
                   noise_ota=("vn", [10e-9] * GRID.size),
                   noise_injector=("onoise_spectrum", [1e-12] * GRID.size),
                   noise_pseudores=("onoise_spectrum", [4e-15] * GRID.size),
                   noise_integrator=("vn", [40e-9] * GRID.size))
    outputs.update(files or {})
    printed = dict(noise_gainnet={"x_gain4": 64.0, "x_rf": 640e3}, noise_network={"x_kelvin": kelvin})
    printed.update(figures or {})

    def run(workdir, name, body, header, netlist):
        output = outputs.get(name)
        if isinstance(output, str):
            with open(os.path.join(workdir, f"{name}.dat"), "w") as handle:
                handle.write(output)
        elif output is not None:
            write_density(os.path.join(workdir, f"{name}.dat"), *output)
        return dict(printed.get(name, {}))

    def injector_curve(workdir, header, netlist):
        swing = np.linspace(-0.6, 0.6, 241)
        return swing, 15.6e-6 * swing

    monkeypatch.setattr(extract, "run", run)
    monkeypatch.setattr(extract, "injector_curve", injector_curve)


def test_fake_decks_give_the_figures(tmp_path, monkeypatch):
    fake_decks(monkeypatch)
    noise = extract.noise_parameters(str(tmp_path), "header.spice", "cells.spice")
    assert noise.temperature == 300.0
    assert noise.ota == pytest.approx([10e-9] * GRID.size)
    assert noise.notes["network_ratio_1khz"] == pytest.approx(1.0, rel=1e-9)
    assert noise.notes["injector_swing"] == pytest.approx(0.04 / 10e3 / 15.6e-6, rel=1e-6)


def test_model_parameters_replace_the_network_deck(tmp_path, monkeypatch):
    fake_decks(monkeypatch, figures=dict(noise_gainnet={}))
    swing = [0.04 / rin / 15.6e-6 for rin in (160e3, 80e3, 40e3, 20e3, 10e3)]
    noise = extract.noise_parameters(str(tmp_path), "header.spice", "cells.spice",
                                     model_parameters=parameters(injector_swing=swing))
    assert noise.notes["injector_current"] == pytest.approx(0.04 / 10e3, rel=1e-9)


def test_missing_temperature_fails(tmp_path, monkeypatch):
    fake_decks(monkeypatch, figures=dict(noise_network={}))
    with pytest.raises(extract.ExtractError, match="temperature"):
        extract.noise_parameters(str(tmp_path), "header.spice", "cells.spice")


def test_missing_gain_figure_fails(tmp_path, monkeypatch):
    fake_decks(monkeypatch, figures=dict(noise_gainnet={"x_rf": 640e3}))
    with pytest.raises(extract.ExtractError, match="x_gain4"):
        extract.noise_parameters(str(tmp_path), "header.spice", "cells.spice")


def test_non_finite_figure_fails(tmp_path, monkeypatch):
    fake_decks(monkeypatch, figures=dict(noise_gainnet={"x_gain4": float("nan"), "x_rf": 640e3}))
    with pytest.raises(extract.ExtractError):
        extract.noise_parameters(str(tmp_path), "header.spice", "cells.spice")


def test_garbled_density_fails(tmp_path, monkeypatch):
    fake_decks(monkeypatch, files=dict(noise_ota=" frequency vn\n 1.0e+01 1.0e-08\n 1.1e+01 abc\n"))
    with pytest.raises(extract.ExtractError, match="noise_ota"):
        extract.noise_parameters(str(tmp_path), "header.spice", "cells.spice")


def test_nan_density_fails(tmp_path, monkeypatch):
    values = [40e-9] * GRID.size
    values[50] = float("nan")
    fake_decks(monkeypatch, files=dict(noise_integrator=("vn", values)))
    with pytest.raises(extract.ExtractError, match="noise_integrator"):
        extract.noise_parameters(str(tmp_path), "header.spice", "cells.spice")


def test_wrong_column_fails(tmp_path, monkeypatch):
    fake_decks(monkeypatch, files=dict(noise_injector=("inoise_spectrum", [1e-12] * GRID.size)))
    with pytest.raises(extract.ExtractError, match="noise_injector"):
        extract.noise_parameters(str(tmp_path), "header.spice", "cells.spice")


def test_short_grid_fails(tmp_path, monkeypatch):
    short = GRID[GRID <= 1e5]
    fake_decks(monkeypatch, files=dict(noise_pseudores=("onoise_spectrum", [4e-15] * short.size, short)))
    with pytest.raises(extract.ExtractError, match="noise_pseudores"):
        extract.noise_parameters(str(tmp_path), "header.spice", "cells.spice")


def test_stale_density_of_an_earlier_run_is_not_used(tmp_path, monkeypatch):
    write_density(str(tmp_path / "noise_ota.dat"), "vn", [10e-9] * GRID.size)
    fake_decks(monkeypatch)
    original = extract.run

    def run(workdir, name, body, header, netlist):
        if name == "noise_ota":
            return {}
        return original(workdir, name, body, header, netlist)

    monkeypatch.setattr(extract, "run", run)
    with pytest.raises(extract.ExtractError, match="noise_ota"):
        extract.noise_parameters(str(tmp_path), "header.spice", "cells.spice")
