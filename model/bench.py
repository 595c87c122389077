"""Model bench: the model's figures beside the transistor channel's.

Prints hp_err_pct for each code against benches/hp.sp run on the same
netlist, the model's own figures at the corner, and the transistor noise of
benches/noise.sp beside the model's. The model's parameters come from block
decks at the same corner.
"""

import dataclasses
import json
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import extract  # noqa: E402
import measure  # noqa: E402
from pbs_model import CODES, Channel, sequencer_change  # noqa: E402

TONE = 5e-3                # differential peak at the input
TONE_FREQ = 10e3
TIME_CHANGE = 450e-6       # gain pin change in benches/gain_change.inc
BAND = 0.050


def transistor_corners(workdir, header, netlist):
    extract.channel_bench(workdir, "hp", header, netlist)
    corners = []
    for code in CODES:
        record = measure.read_wrdata(os.path.join(workdir, f"hp{code}.dat"))
        corners.append(measure.lower_3db(next(iter(record.values())), record["gain"]))
    return corners


def settling(model):
    """Row e) and tone_settling as the settle and tone benches time them."""
    plain = []
    for polarity in (1, -1):
        time, vout = sequencer_change(model, polarity * extract.INPUT_DC, 1e-3)
        plain.append(measure.settling_time(time, vout, 0.0, 0.0, BAND))
    tone = []
    for polarity in (1, -1):
        for phase in (0, 90):
            at_change = 2 * np.pi * TONE_FREQ * TIME_CHANGE + np.radians(phase)
            time, vout = sequencer_change(model, polarity * extract.INPUT_DC, 2.75e-3, tone=TONE,
                                          tone_phase=at_change)
            time, average = measure.period_average(time, vout, 1 / TONE_FREQ)
            tone.append(measure.settling_time(time, average, 0.0, 0.0, BAND))
    return plain, tone


def show(name, value):
    print(f"{name} = {value:.6g}")


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "model", corner)
    os.makedirs(workdir, exist_ok=True)
    parameters = extract.parameters(workdir)
    model = Channel(parameters)
    header, netlist = extract.environment(workdir)
    summary = dict(corner=corner, parameters=dataclasses.asdict(parameters), codes=[])

    # SLOW CORNER AGAINST TRANSISTORS
    measured = transistor_corners(workdir, header, netlist)
    for code in CODES:
        predicted = model.servo_corner(code)
        error = abs(predicted - measured[code]) / measured[code] * 100
        summary["codes"].append(dict(code=code, model_hz=predicted, schematic_hz=measured[code],
                                     gain_error_db=model.gain_error_db(code)))
        show("hp_err_pct", error)
    for code in CODES:
        show("fhp_hz", model.servo_corner(code))

    # GAIN AND BANDWIDTH
    for code in CODES:
        show("gain_err_db", model.gain_error_db(code))
    summary["bandwidth_hz"] = model.bandwidth(4)
    show("bw_khz", summary["bandwidth_hz"] / 1e3)

    # OFFSET
    samples = extract.offset_samples(workdir, header, netlist)
    mean, sigma, bound = model.offset_statistics(samples)
    summary["offset"] = dict(samples=samples, mean_v=mean, sigma_v=sigma, loop_gain_dc=model.loop_gain_dc())
    show("vos_mean_mv", mean * 1e3)
    show("vos_sigma_mv", sigma * 1e3)
    show("vos_mv", bound * 1e3)

    # NOISE
    noise = extract.noise_parameters(workdir, header, netlist, model_parameters=parameters)
    transistor = extract.transistor_noise(workdir, header, netlist)
    frequency = np.asarray(transistor["freq"])
    density = model.input_noise_density(frequency, noise)
    shares = model.input_noise_shares(noise)
    summary["noise"] = dict(freq_hz=frequency.tolist(), model_nv_rthz=(density["total"] * 1e9).tolist(),
                            transistor_nv_rthz=(np.asarray(transistor["density"]) / transistor["gain"]
                                                * 1e9).tolist(),
                            shares_uvrms={name: value * 1e6 for name, value in shares.items()})
    show("vn_uvrms", shares["total"] * 1e6)
    show("vn_transistor_uvrms", transistor["vn_uvrms"])

    # TIME-VARYING SERVO
    for name, value in zip(("fast", "step1", "step2", "step3", "slow"), parameters.lag):
        summary[f"lag_{name}_s"] = value
    plain, tone = settling(model)
    for value in plain:
        show("t_settle_us", value * 1e6)
    for value in tone:
        show("tone_t_settle_us", value * 1e6)
    summary["settling_s"] = dict(plain=plain, tone=tone)

    with open(os.path.join(workdir, "model.json"), "w") as handle:
        json.dump(summary, handle, indent=1)


if __name__ == "__main__":
    main()
