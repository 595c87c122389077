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
SYNC_CLOCKS = 3            # gain pin to start of the sequence in pbs_ctrl
MODES = ("fast", "step1", "step2", "step3", "slow")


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
    r_steps: list = field(default_factory=list)   # pseudo-resistance of exit steps 1 to 3
    lag: list = field(default_factory=list)       # replica loop time constant entering each of MODES
    int_gain: float = 0.0      # integrator differential DC gain
    injector_swing: list = field(default_factory=list)   # injector input difference at each code's offset current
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
    def corner_of(self, code, resistance):
        """f_HP = Rf * Gm / (2 pi R C).

        The integrator output drives the injector, whose current enters the
        virtual ground and leaves through Rf, so the loop gain is
        Rf * Gm / (s R C) whatever the input resistor.
        """
        p = self.p
        return float(p.rf * p.gm[code] / (2 * np.pi * resistance * p.c_int))

    def servo_corner(self, code, fast=False):
        """The corner in slow mode, or in fast mode."""
        return self.corner_of(code, self.p.r_fast if fast else self.p.r_slow)

    def corners(self, code):
        """The corner in each of MODES."""
        p = self.p
        if len(p.r_steps) != 3:
            raise ValueError("the exit steps' resistances are missing")
        return [self.corner_of(code, r) for r in [p.r_fast] + list(p.r_steps) + [p.r_slow]]

    # OFFSET
    def loop_gain_dc(self, code=4):
        """T0 = A_int * Gm * Rf, the servo's loop gain at DC."""
        p = self.p
        if p.int_gain <= 0:
            raise ValueError("the integrator's DC gain is missing")
        return p.int_gain * p.gm[code] * p.rf

    def output_offset(self, vos_int, vos_ota, ioff_inj, code=4, vin=0.04):
        """Differential output offset with vin of input DC.

        The servo holds the output at the integrator's offset. What the
        amplifier would put at the output without the servo, -G vin from the
        input, (1 + Rf/Rin) vos_ota from its own offset and Rf ioff_inj from
        the injector's offset current, is left divided by T0.
        """
        p = self.p
        open_loop = (-nominal_gain(code) * vin + (1 + p.rf / p.rin[code]) * vos_ota
                     + p.rf * ioff_inj)
        return vos_int + open_loop / self.loop_gain_dc(code)

    def offset_statistics(self, samples, code=4, vin=0.04):
        """Mean and sigma of the output offset from each block's own samples.

        The blocks' offsets are independent, so the mean follows the equation
        of the means and the variances add with the squares of each term's
        coefficient. Returns (mean, sigma, |mean| + 3 sigma) in volts.
        """
        p = self.p
        loop = self.loop_gain_dc(code)
        coefficient = dict(vos_int=1.0, vos_ota=(1 + p.rf / p.rin[code]) / loop, ioff_inj=p.rf / loop)
        means = {name: float(np.mean(samples[name])) for name in coefficient}
        mean = self.output_offset(means["vos_int"], means["vos_ota"], means["ioff_inj"], code, vin)
        variance = sum((coefficient[name] * np.std(samples[name], ddof=1)) ** 2 for name in coefficient)
        sigma = float(np.sqrt(variance))
        return mean, sigma, abs(mean) + 3 * sigma

    def step_response(self, code, offset, duration=50e-3, points=20001, fast=False):
        """Output after an input offset step at t = 0, high-pass by the servo.

        vout(s) = G * offset/s * s / (s + w_hp), so vout = G * offset * exp(-w_hp t).
        """
        omega = 2 * np.pi * self.servo_corner(code, fast)
        system = signal.lti([nominal_gain(code), 0.0], [1.0, omega])
        time = np.linspace(0.0, duration, points)
        _, response = signal.step(system, T=time)
        return time, offset * response

    # NOISE
    def output_noise_density(self, freq, noise, code=4):
        """Differential output density of each source and their total (V/rtHz).

        Both halves add in power. The resistors make 4kTR at the corner's
        temperature. The stacks' current into the integrator is integrated on C and
        driven into the virtual grounds by Gm, and the integrator's input voltage
        reaches its output as (1 + 1/(s R C)), the integrator's noise gain.
        """
        freq = np.asarray(freq, dtype=float)
        p = self.p
        path = _paths(self, code, freq)
        kt4 = 4 * BOLTZMANN * noise.temperature
        zt = np.abs(path["transimpedance"])
        drive = path["transimpedance"] * p.gm[code]
        power = dict(
            ota=np.abs(path["ota"]) ** 2 * _on_grid(noise, "ota", freq) ** 2,
            input_resistor=2 * kt4 * p.rin[code] * np.abs(path["signal"]) ** 2,
            feedback_resistor=2 * kt4 / p.rf * zt ** 2,
            injector=zt ** 2 * _on_grid(noise, "injector", freq) ** 2,
            pseudores=np.abs(drive / (path["s"] * p.c_int)) ** 2 * _on_grid(noise, "pseudores", freq) ** 2,
            integrator=np.abs(drive * (1 + 1 / (path["s"] * p.r_slow * p.c_int))) ** 2
            * _on_grid(noise, "integrator", freq) ** 2,
        )
        sensitivity = np.abs(path["sensitivity"]) ** 2
        density = {name: np.sqrt(power[name] * sensitivity) for name in NOISE_SOURCES}
        density["total"] = np.sqrt(sum(power[name] for name in NOISE_SOURCES) * sensitivity)
        return density


    def noise_gain(self, code=4, freq=10e3):
        """|gain| at freq with the servo's high-pass, as the noise bench divides by."""
        path = _paths(self, code, np.array([freq]))
        return float(np.abs(path["signal"] * path["sensitivity"])[0])


    def input_noise_density(self, freq, noise, code=4):
        """Each output density over |gain at 10 kHz| (V/rtHz)."""
        gain = self.noise_gain(code)
        return {name: value / gain for name, value in self.output_noise_density(freq, noise, code).items()}


    def input_noise_shares(self, noise, code=4, f_low=100.0, f_high=100e3):
        """Input-referred RMS of each source and the total over f_low..f_high (V).

        The band is integrated on 40 points a decade, as the noise bench samples it.
        """
        decades = np.log10(f_high / f_low)
        freq = np.logspace(np.log10(f_low), np.log10(f_high), int(round(40 * decades)) + 1)
        density = self.output_noise_density(freq, noise, code)
        gain = self.noise_gain(code)
        return {name: band_rms(freq, value, f_low, f_high) / gain for name, value in density.items()}


    def input_noise_vrms(self, noise, code=4, f_low=100.0, f_high=100e3):
        """Input-referred RMS noise over f_low..f_high (V)."""
        return self.input_noise_shares(noise, code, f_low, f_high)["total"]


# TIME-VARYING SERVO
def exit_modes(count, start=0.0, clock_hz=CLOCK_HZ, step_clocks=STEP_CLOCKS):
    """Index into MODES in force at each time, for a sequencer start at start.

    Fast mode lasts count clocks and each exit step step_clocks. count = 0
    stays slow. Returns a function of time.
    """
    clock = 1.0 / clock_hz
    edges = [start + count * clock + k * step_clocks * clock for k in range(4)] if count else []

    def mode_at(time):
        if not edges or time < start or time >= edges[-1]:
            return 4
        for index, edge in enumerate(edges):
            if time < edge:
                return index
        return 4

    return mode_at


def exit_schedule(count, corners, clock_hz=CLOCK_HZ, step_clocks=STEP_CLOCKS):
    """Servo corner against time, corners given for each of MODES in Hz."""
    if len(corners) != 5:
        raise ValueError("corners must be fast, three exit steps and slow")
    mode_at = exit_modes(count, 0.0, clock_hz, step_clocks)
    return lambda time: corners[mode_at(time)]


def servo_loop(time, vin, gain, corner_at, share, clip=1.4, lag_at=None):
    """Differential output of the channel with the servo, on a fixed step.

    vout = clip(G vin - y) and dy/dt = 2 pi f_hp vout, where y is the
    servo's share referred to the output and G the gain at each instant.
    Without lag_at the corner is corner_at(t). With it the corner follows
    corner_at in log, d ln f_hp / dt = (ln corner_at - ln f_hp) / lag_at(t),
    because the stack's conductance is exponential in the gate voltage that
    the replica loop moves. Forward Euler. Returns vout.
    """
    step = time[1] - time[0]
    vout = np.empty_like(time)
    log_corner = np.log(corner_at(time[0]))
    for index, instant in enumerate(time):
        vout[index] = min(max(gain[index] * vin[index] - share, -clip), clip)
        target = np.log(corner_at(instant))
        if lag_at is None:
            log_corner = target
        else:
            log_corner += (target - log_corner) * step / lag_at(instant)
        share += 2 * np.pi * np.exp(log_corner) * vout[index] * step
    return vout


def gain_change(gain_before, gain_after, offset, corner_at, duration, tone=0.0,
                tone_freq=10e3, tone_phase=0.0, clip=1.4, step=0.1e-6, start=0.0, lag_at=None):
    """Output after a gain change at start, the servo settled before it.

    The servo's share starts at G_before offset. The tone is tone sin(2 pi
    tone_freq t + tone_phase) at the input. Returns (time, vout).
    """
    time = np.arange(0.0, duration, step)
    vin = offset + tone * np.sin(2 * np.pi * tone_freq * time + tone_phase)
    gain = np.where(time >= start, gain_after, gain_before)
    return time, servo_loop(time, vin, gain, corner_at, gain_before * offset, clip, lag_at)


def sequencer_change(channel, offset, duration, count=32, code_before=0, code_after=4, tone=0.0,
                     tone_phase=0.0, tone_freq=10e3, lag=True, step=0.1e-6, lead=0.2e-3):
    """A change of the gain pins at t = 0 under pbs_ctrl, with the replica's lag.

    The sequence starts SYNC_CLOCKS later, when the gain and the servo mode
    change together, and runs fast mode, the exit steps and slow mode from
    channel's corners at the new code. The record begins lead before the
    change, settled at the old code, and tone_phase is the tone's phase at the
    change. Returns (time, vout) with time from the change.
    """
    start = lead + SYNC_CLOCKS / CLOCK_HZ
    corners = channel.corners(code_after)
    corners_before = channel.corners(code_before)
    mode_at = exit_modes(count, start)
    lags = channel.p.lag
    if lag and len(lags) != 5:
        raise ValueError("the replica loop's time constants are missing")

    def corner_at(time):
        return corners[mode_at(time)] if time >= start else corners_before[4]

    time, vout = gain_change(nominal_gain(code_before), nominal_gain(code_after), offset, corner_at,
                             lead + duration, tone=tone, tone_freq=tone_freq, step=step, start=start,
                             tone_phase=tone_phase - 2 * np.pi * tone_freq * lead,
                             lag_at=(lambda time: lags[mode_at(time)]) if lag else None)
    return time - lead, vout


# NOISE

BOLTZMANN = 1.380649e-23
NOISE_SOURCES = ("ota", "input_resistor", "feedback_resistor", "injector", "pseudores", "integrator")


@dataclass
class NoiseParameters:
    """Block noise densities at one corner, on the grid freq (Hz)."""

    freq: list
    temperature: float         # K, from the simulator's own resistor noise
    ota: list                  # pbs_ota input voltage noise, differential (V/rtHz)
    injector: list             # pbs_injector output current noise of I_fn - I_fp (A/rtHz)
    pseudores: list            # both stacks' short-circuit current noise, I_p - I_n (A/rtHz)
    integrator: list           # pbs_integrator input voltage noise, differential (V/rtHz)
    network: list = field(default_factory=list)   # gain network alone on an ideal amplifier, output (V/rtHz)
    notes: dict = field(default_factory=dict)


def thermal_density(resistance, temperature):
    """sqrt(4 k T R) in V/rtHz."""
    return float(np.sqrt(4 * BOLTZMANN * temperature * resistance))


def band_rms(freq, density, f_low, f_high):
    """RMS over f_low..f_high, trapezoid on the power at the given points."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    inside = (freq > f_low) & (freq < f_high)
    band = np.concatenate([[f_low], freq[inside], [f_high]])
    band_power = np.concatenate([[np.interp(f_low, freq, power)], power[inside],
                                 [np.interp(f_high, freq, power)]])
    return float(np.sqrt(np.trapezoid(band_power, band)))


def _on_grid(noise, name, freq):
    """One block density at freq, interpolated in log-log, never extrapolated."""
    grid = np.asarray(noise.freq, dtype=float)
    values = np.asarray(getattr(noise, name), dtype=float)
    if grid.size < 2 or grid.size != values.size:
        raise ValueError(f"{name}: {values.size} densities on {grid.size} frequencies")
    if np.min(freq) < grid[0] * (1 - 1e-9) or np.max(freq) > grid[-1] * (1 + 1e-9):
        raise ValueError(f"{name}: {np.min(freq):g} to {np.max(freq):g} Hz is outside the block grid")
    if np.all(values > 0):
        return np.exp(np.interp(np.log(freq), np.log(grid), np.log(values)))
    return np.interp(np.log(freq), np.log(grid), values)


def _paths(channel, code, freq):
    """Transfers to the differential output at freq, slow mode.

    H is the signal gain, Zt the transimpedance from a current into the
    virtual ground, N = T / beta the OTA's noise gain, and S = 1 / (1 + L)
    the servo's high-pass with L = Zt Gm / (s R C).
    """
    p = channel.p
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    y_in = 1 / p.rin[code]
    y_f = 1 / p.rf + s * p.cf
    beta = y_f / (y_in + y_f + s * p.c_vg)
    loop = channel.ota(s) * beta
    follow = loop / (1 + loop)
    transimpedance = follow / y_f
    servo = transimpedance * p.gm[code] / (s * p.r_slow * p.c_int)
    return dict(signal=y_in / y_f * follow, transimpedance=transimpedance, ota=follow / beta,
                sensitivity=1 / (1 + servo), s=s)
