"""Datasheet curves at typical from the run folder of the curves study."""

import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import measure  # noqa: E402
from pbs_model import CODES, Channel, Parameters  # noqa: E402

CORNER = "tt"
TIME_CHANGE = 450e-6
FREQ_TONE = 10e3
TOL_SETTLE = 0.050
POLARITIES = (1, -1)
PHASES = (0, 90)
SIZE = (7.0, 4.5)
DPI = 100
COLOURS = plt.rcParams["axes.prop_cycle"].by_key()["color"]
LINES = {1: "-", -1: "--"}


class PlotError(RuntimeError):
    pass


def record(run, bench, name, case=CORNER):
    return measure.read_wrdata(os.path.join(run, "spec", bench, case, name))


def scale(data):
    return next(iter(data.values()))


def column(data, name, path):
    if name not in data:
        raise PlotError(f"{path}: no vector {name}")
    return data[name]


def model_summary(run):
    path = os.path.join(run, "spec", "model", CORNER, "model.json")
    try:
        with open(path) as handle:
            summary = json.load(handle)
    except OSError as error:
        raise PlotError(f"{path}: cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: not JSON ({error})") from None
    if "parameters" not in summary:
        raise PlotError(f"{path}: no parameters entry")
    try:
        parameters = Parameters(**summary["parameters"])
    except TypeError as error:
        raise PlotError(f"{path}: parameters do not fit the model ({error})") from None
    return summary, parameters


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path}: {os.path.getsize(path)} bytes")


# GAIN AGAINST FREQUENCY
def gain_curves(run, parameters):
    channel = Channel(parameters)
    figure, axes = plt.subplots(figsize=SIZE)
    for code in reversed(CODES):
        data = record(run, "response", f"response{code}.dat")
        freq = scale(data)
        gain = np.abs(column(data, "gain", f"response{code}.dat"))
        colour = COLOURS[code]
        axes.semilogx(freq, 20 * np.log10(gain), color=colour, linewidth=1.2,
                      label=f"{12 + 6 * code} dB")
        corner = channel.servo_corner(code)
        model = channel.closed_loop(code, freq) * freq / np.sqrt(freq ** 2 + corner ** 2)
        axes.semilogx(freq, 20 * np.log10(model), color=colour, linewidth=1.0, linestyle="--")
    axes.plot([], [], color="black", linewidth=1.2, label="transistors")
    axes.plot([], [], color="black", linewidth=1.0, linestyle="--", label="model")
    axes.set_xlim(1, 20e6)
    axes.set_ylim(-10, 45)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain from source to outp - outn (dB)")
    axes.grid(True, which="major", linewidth=0.3)
    axes.grid(True, which="minor", linewidth=0.15)
    axes.legend(loc="lower center", ncol=4, fontsize=8)
    figure.tight_layout()
    return figure


# SETTLING AFTER A GAIN CHANGE
def band(axes, final):
    axes.axhspan((final - TOL_SETTLE) * 1e3, (final + TOL_SETTLE) * 1e3, color="grey", alpha=0.12, linewidth=0)


def microseconds(time):
    return (time - TIME_CHANGE) * 1e6


def settle_curves(run):
    figure, (quiet, tone) = plt.subplots(2, 1, sharex=True, figsize=SIZE)

    for polarity in POLARITIES:
        final = record(run, "settle", f"settle_final{polarity}.dat")
        final = column(final, "final", f"settle_final{polarity}.dat")[0]
        data = record(run, "settle", f"settle{polarity}.dat")
        time = scale(data)
        output = column(data, "vd", f"settle{polarity}.dat")
        settled = measure.settling_time(time, output, TIME_CHANGE, final, TOL_SETTLE) * 1e6
        band(quiet, final)
        quiet.plot(microseconds(time), output * 1e3, color=COLOURS[0], linestyle=LINES[polarity], linewidth=1.0,
                   label=f"{40 * polarity:+d} mV, settled at {settled:.0f} \u00b5s")
    quiet.plot([], [], color="grey", alpha=0.3, linewidth=6, label="final \u00b1 50 mV")
    quiet.set_ylabel("outp - outn (mV)")
    quiet.legend(loc="upper right", fontsize=7, title="no tone", title_fontsize=7)

    for polarity in POLARITIES:
        for index, phase in enumerate(PHASES):
            case = f"{CORNER}_phase_{phase}_polarity_{polarity}"
            final = record(run, "tone", "tone_final.dat", case)
            final = column(final, "final", f"{case}/tone_final.dat")[0]
            data = record(run, "tone", "tone.dat", case)
            time = scale(data)
            output = column(data, "vd", f"{case}/tone.dat")
            centres, average = measure.period_average(time, output, 1 / FREQ_TONE)
            settled = measure.settling_time(centres, average, TIME_CHANGE, final, TOL_SETTLE) * 1e6
            colour = COLOURS[index + 1]
            band(tone, final)
            tone.plot(microseconds(time), output * 1e3, color=colour, linewidth=0.4, alpha=0.35)
            tone.plot(microseconds(centres), average * 1e3, color=colour, linestyle=LINES[polarity], linewidth=1.2,
                      label=f"{40 * polarity:+d} mV, {phase}\u00b0, settled at {settled:.0f} \u00b5s")
    tone.plot([], [], color="grey", linewidth=0.4, label="output")
    tone.set_ylabel("outp - outn (mV)")
    tone.set_xlabel("time after the change from 12 to 36 dB (\u00b5s)")
    tone.legend(loc="upper right", fontsize=7, title="5 mV 10 kHz tone, period average",
                title_fontsize=7, framealpha=0.9)

    for axes in (quiet, tone):
        axes.set_xlim(-50, 1000)
        axes.set_ylim(-600, 600)
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    return figure


# INPUT-REFERRED NOISE
def noise_curves(run, summary):
    gain = column(record(run, "noise", "noise_gain.dat"), "gain", "noise_gain.dat")[0]
    data = record(run, "noise", "noise.dat")
    freq = scale(data)
    density = column(data, "onoise_spectrum", "noise.dat") / gain * 1e9

    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(freq, density, color=COLOURS[0], linewidth=1.2, label="transistors")
    shown = [density]
    if "noise" in summary:
        noise = summary["noise"]
        try:
            model_freq = np.asarray(noise["freq_hz"], dtype=float)
            model_density = np.asarray(noise["model_nv_rthz"], dtype=float)
        except (KeyError, TypeError, ValueError) as error:
            raise PlotError(f"model.json: unusable noise entry ({error!r})") from None
        if model_freq.ndim != 1 or model_freq.shape != model_density.shape or model_freq.size < 2:
            raise PlotError("model.json: noise freq_hz and model_nv_rthz differ in shape")
        if not (np.all(np.isfinite(model_density)) and np.all(model_density > 0)):
            raise PlotError("model.json: model_nv_rthz holds values that are not positive numbers")
        shown.append(model_density)
        axes.loglog(model_freq, model_density, color=COLOURS[1], linewidth=1.0, linestyle="--", label="model")
    else:
        print("model.json has no noise entry: the model line was left out of noise_tt.png")
    axes.set_xlim(100, 100e3)
    shown = np.concatenate(shown)
    low, high = min(10.0, shown.min() / 1.2), max(300.0, shown.max() * 1.2)
    axes.set_ylim(low, high)
    axes.set_yticks([tick for tick in (1, 2, 3, 5, 10, 20, 30, 50, 100, 200, 300, 500, 1000, 2000)
                     if low <= tick <= high])
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/\u221aHz)")
    axes.grid(True, which="major", linewidth=0.3)
    axes.grid(True, which="minor", linewidth=0.15)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    return figure


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_curves.py RUN_DIR OUT_DIR")
    run, out = sys.argv[1:]
    # Every figure is drawn before any file is written, so a missing record
    # leaves the committed curves as they were.
    try:
        summary, parameters = model_summary(run)
        figures = {"gain_tt.png": gain_curves(run, parameters),
                   "settle_tt.png": settle_curves(run),
                   "noise_tt.png": noise_curves(run, summary)}
    except (measure.MeasureError, PlotError) as error:
        sys.exit(f"plot_curves.py: {error}")
    os.makedirs(out, exist_ok=True)
    for name, figure in figures.items():
        save(figure, os.path.join(out, name))


if __name__ == "__main__":
    main()
