"""50 ms records of the model at one corner, too long for transistor runs in CI.

Writes build/model/records_<corner>.csv with three records at 36 dB: a 40 mV
input offset step in slow mode with the tone, a 12 to 36 dB change under the
sequencer with the tone, and the input offset stepping through its range in
slow mode. The block parameters come from the block decks at the corner.
"""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import extract  # noqa: E402
import measure  # noqa: E402
from pbs_model import Channel, nominal_gain, sequencer_change, servo_loop  # noqa: E402

DURATION = 50e-3
STEP = 0.25e-6
TONE = 5e-3
TONE_FREQ = 10e3
BAND = 0.050
OFFSET_STEPS = [(0.0, 0.04), (10e-3, -0.04), (20e-3, 0.02), (30e-3, -0.02), (40e-3, 0.0)]
KEEP = 4                   # every fourth point, 1 us apart, goes to the file
TIME = np.arange(0.0, DURATION, STEP)


def slow_mode(model, vin):
    """Output at 36 dB in slow mode for the input vin on TIME."""
    gain = np.full_like(TIME, nominal_gain(4))
    corner = model.servo_corner(4)
    return servo_loop(TIME, vin, gain, lambda t: corner, 0.0)


def slow_step(model):
    return slow_mode(model, extract.INPUT_DC + TONE * np.sin(2 * np.pi * TONE_FREQ * TIME))


def gain_change(model):
    return sequencer_change(model, extract.INPUT_DC, DURATION, tone=TONE, step=STEP, lead=0.0)[1]


def offset_steps(model):
    vin = np.zeros_like(TIME)
    for start, level in OFFSET_STEPS:
        vin[TIME >= start] = level
    return slow_mode(model, vin)


def recovery(time, vout, start, stop):
    """Time after start at which the period average stays within 50 mV of zero."""
    period = 1 / TONE_FREQ
    centre, average = measure.period_average(time, vout, period)
    inside = (centre - period / 2 >= start) & (centre + period / 2 < stop)
    first = centre[inside][0]
    return measure.settling_time(centre[inside], average[inside], first, 0.0, BAND) + first - start


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    os.environ["SIGNOFF_CORNER"] = corner
    os.environ.pop("SIGNOFF_HEADER", None)
    os.environ.pop("SIGNOFF_NETLIST", None)
    workdir = os.path.join(extract.ROOT, "build", "model", f"records_{corner}")
    model = Channel(extract.parameters(workdir))

    time = TIME
    slow = slow_step(model)
    change = gain_change(model)
    steps = offset_steps(model)
    print(f"{corner}: slow corner {model.servo_corner(4):.1f} Hz at 36 dB")
    print(f"  offset step with the tone: within 50 mV after {recovery(time, slow, 0.0, DURATION) * 1e3:.2f} ms")
    print(f"  gain change with the tone: within 50 mV after {recovery(time, change, 0.0, DURATION) * 1e3:.3f} ms")
    bounds = [start for start, _ in OFFSET_STEPS] + [DURATION]
    for (start, level), stop in zip(OFFSET_STEPS, bounds[1:]):
        settled = recovery(time, steps, start, stop)
        print(f"  offset to {level * 1e3:+.0f} mV at {start * 1e3:.0f} ms: within 50 mV after {settled * 1e3:.2f} ms")

    path = os.path.join(extract.ROOT, "build", "model", f"records_{corner}.csv")
    columns = np.column_stack([time, slow, change, steps])[::KEEP]
    np.savetxt(path, columns, delimiter=",", header="time,slow_step,gain_change,offset_steps", comments="")
    print(path)


if __name__ == "__main__":
    main()
