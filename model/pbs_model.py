"""Behavioural model of the putbackservo channel.

Each figure is written as the equation it comes from. The parameters are
taken from block simulations at one corner (see extract.py), so the model is
only as good as those runs.
"""

from dataclasses import dataclass, field

import numpy as np
from scipy import signal

CODES = range(5)
CLOCK_HZ = 250e3
STEP_CLOCKS = 16           # clocks of each exit step in pbs_ctrl


def nominal_gain(code):
    """Gain of the channel from source to output, exactly 4 * 2**code."""
    return 4.0 * 2 ** min(code, 4)


@dataclass
class Parameters:
    """Block figures at one corner. Resistances in ohm, capacitances in F."""

    rin: list                  # input resistance of each code, source included
    rf: float                  # feedback resistance seen by the injected current
    cf: float                  # capacitance across rf
    c_vg: float                # capacitance at the virtual ground, per side
    ota_gain: float            # differential DC gain of pbs_ota
    ota_gbw: float             # unity-gain frequency of pbs_ota, loaded (Hz)
    ota_p2: float              # second pole of pbs_ota (Hz)
    r_slow: float              # pseudo-resistance per side, slow mode
    r_fast: float              # pseudo-resistance per side, fast mode
    c_int: float               # integrator capacitance per side
    gm: list                   # injector d(I_fn - I_fp)/d(vip - vin) at each code's offset current
    notes: dict = field(default_factory=dict)


class Channel:
    """Linear model of one corner."""

    def __init__(self, parameters):
        self.p = parameters

    # MAIN AMPLIFIER
    def ota(self, s):
        """A(s) = A0 / ((1 + s/p1)(1 + s/p2)) with p1 = GBW / A0."""
        p = self.p
        pole1 = 2 * np.pi * p.ota_gbw / p.ota_gain
        pole2 = 2 * np.pi * p.ota_p2
        return p.ota_gain / ((1 + s / pole1) * (1 + s / pole2))

    def closed_loop(self, code, freq):
        """H = -(Y_in / Y_f) * A*beta / (1 + A*beta), per half circuit.

        Y_in = 1/Rin, Y_f = 1/Rf + s*Cf, Y_c = s*C_vg and
        beta = Y_f / (Y_in + Y_f + Y_c). The magnitude is returned.
        """
        p = self.p
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        y_in = 1 / p.rin[code]
        y_f = 1 / p.rf + s * p.cf
        y_c = s * p.c_vg
        beta = y_f / (y_in + y_f + y_c)
        loop = self.ota(s) * beta
        return np.abs(y_in / y_f * loop / (1 + loop))

    def gain_error_db(self, code, freq=10e3):
        """20 log10(|H(10 kHz)| / nominal), servo neglected at 10 kHz."""
        return float(20 * np.log10(self.closed_loop(code, freq) / nominal_gain(code)))

    def bandwidth(self, code=4):
        """Upper -3 dB frequency of H, from its value at 1 kHz."""
        freq = np.logspace(3, 9, 2401)
        magnitude = self.closed_loop(code, freq)
        below = np.flatnonzero(magnitude < magnitude[0] / np.sqrt(2))
        if below.size == 0:
            raise ValueError("no -3 dB point below 1 GHz")
        return float(freq[below[0]])

    # SERVO
    def servo_corner(self, code, fast=False):
        """f_HP = Rf * Gm / (2 pi R C).

        The integrator output drives the injector, whose current enters the
        virtual ground and leaves through Rf, so the loop gain is
        Rf * Gm / (s R C) whatever the input resistor.
        """
        p = self.p
        resistance = p.r_fast if fast else p.r_slow
        return float(p.rf * p.gm[code] / (2 * np.pi * resistance * p.c_int))

    def step_response(self, code, offset, duration=50e-3, points=20001, fast=False):
        """Output after an input offset step at t = 0, high-pass by the servo.

        vout(s) = G * offset/s * s / (s + w_hp), so vout = G * offset * exp(-w_hp t).
        """
        omega = 2 * np.pi * self.servo_corner(code, fast)
        system = signal.lti([nominal_gain(code), 0.0], [1.0, omega])
        time = np.linspace(0.0, duration, points)
        _, response = signal.step(system, T=time)
        return time, offset * response


# TIME-VARYING SERVO
def exit_schedule(count, corners, clock_hz=CLOCK_HZ, step_clocks=STEP_CLOCKS):
    """Servo corner against time after a start of the sequencer at t = 0.

    corners are [fast, step 1, step 2, step 3, slow] in Hz. Fast mode lasts
    count clocks and each exit step step_clocks. count = 0 stays slow.
    Returns a function of time.
    """
    if len(corners) != 5:
        raise ValueError("corners must be fast, three exit steps and slow")
    clock = 1.0 / clock_hz
    edges = [count * clock + k * step_clocks * clock for k in range(4)] if count else []

    def corner_at(time):
        if not edges or time < 0 or time >= edges[-1]:
            return corners[4]
        for index, edge in enumerate(edges):
            if time < edge:
                return corners[index]
        return corners[4]

    return corner_at


def gain_change(gain_before, gain_after, offset, corner_at, duration, tone=0.0,
                tone_freq=10e3, tone_phase=0.0, clip=1.4, step=0.1e-6):
    """Differential output after a gain change at t = 0, servo corner varying.

    vout = clip(G(t) * vin(t) - y) and dy/dt = 2 pi f_hp(t) * vout, where y is
    the servo's share referred to the output, settled before the change at
    G_before * offset. The tone is tone * sin(2 pi tone_freq t + tone_phase)
    at the input. Forward Euler on a fixed step. Returns (time, vout).
    """
    time = np.arange(0.0, duration, step)
    vin = offset + tone * np.sin(2 * np.pi * tone_freq * time + tone_phase)
    vout = np.empty_like(time)
    share = gain_before * offset
    for index, instant in enumerate(time):
        vout[index] = min(max(gain_after * vin[index] - share, -clip), clip)
        share += 2 * np.pi * corner_at(instant) * vout[index] * step
    return time, vout
