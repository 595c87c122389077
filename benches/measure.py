import math

import numpy as np


class MeasureError(ValueError):
    """Raised when an input cannot give a trustworthy figure."""


# INPUT CHECKS

def _vector(values, name, complex_ok=False):
    try:
        array = np.asarray(values)
    except Exception as error:
        raise MeasureError(f"{name}: not an array ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name}: empty")
    if np.iscomplexobj(array):
        if not complex_ok:
            raise MeasureError(f"{name}: complex values where real ones are expected")
    else:
        try:
            array = array.astype(float)
        except (TypeError, ValueError):
            raise MeasureError(f"{name}: not numeric") from None
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or infinity")
    return array


def _pair(x, y, x_name, y_name, complex_y=False, minimum=2):
    x = _vector(x, x_name)
    y = _vector(y, y_name, complex_ok=complex_y)
    if x.size != y.size:
        raise MeasureError(f"{x_name} and {y_name} differ in length ({x.size} and {y.size})")
    if x.size < minimum:
        raise MeasureError(f"{x_name}: at least {minimum} points needed, got {x.size}")
    return x, y


def _increasing(x, name, strict=True):
    steps = np.diff(x)
    if np.any(steps < 0) or (strict and np.any(steps == 0)):
        raise MeasureError(f"{name}: not increasing")


def _scalar(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}: NaN or infinity")
    if positive and number <= 0:
        raise MeasureError(f"{name}: must be positive, got {number}")
    return number


# WRDATA FILES

def read_wrdata(path):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames.

    The first line holds the column names and every further line one row of
    numbers. A complex vector is written as two columns under the same name,
    real part first, so two adjacent columns with one name become one complex
    array. Every other column is returned as a real array. Returns a dict from
    vector name (as written, e.g. "v(out)") to a numpy array.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    if not names:
        raise MeasureError(f"{path}: empty header line")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path}: no header of vector names (was wr_vecnames set?)")

    # Group the columns: a name written twice in a row is a complex vector.
    groups = []
    column = 0
    while column < len(names):
        if column + 1 < len(names) and names[column + 1] == names[column]:
            groups.append((names[column], column, True))
            column += 2
        else:
            groups.append((names[column], column, False))
            column += 1
    seen = [name for name, _, _ in groups]
    if len(set(seen)) != len(seen):
        raise MeasureError(f"{path}: a vector name occurs in more than one place")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not numeric") from None
    if not rows:
        raise MeasureError(f"{path}: header without data rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: contains NaN or infinity")

    data = {}
    for name, column, is_complex in groups:
        if is_complex:
            data[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            data[name] = table[:, column].copy()
    return data


# CROSSINGS AND CORNERS

def _crossings(x, y, level, rising):
    """Indices i where y passes level between samples i and i+1, in order."""
    below = y[:-1] - level
    above = y[1:] - level
    up = (below < 0) & (above >= 0)
    down = (below > 0) & (above <= 0)
    if rising is None:
        hits = up | down
    elif rising:
        hits = up
    else:
        hits = down
    return np.nonzero(hits)[0]


def _interpolate(x0, x1, y0, y1, level, log_x):
    fraction = (level - y0) / (y1 - y0)
    if log_x:
        return float(10 ** (math.log10(x0) + fraction * (math.log10(x1) - math.log10(x0))))
    return float(x0 + fraction * (x1 - x0))


def crossing(x, y, level, rising=None, log_x=False):
    """First x at which y crosses level, linearly interpolated.

    rising=True or False restricts the search to one direction. With log_x the
    interpolation is linear in log10(x), which needs x > 0.
    """
    x, y = _pair(x, y, "x", "y")
    level = _scalar(level, "level")
    _increasing(x, "x")
    if log_x and np.any(x <= 0):
        raise MeasureError("x: log interpolation needs positive values")
    hits = _crossings(x, y, level, rising)
    if hits.size == 0:
        direction = {None: "", True: " rising", False: " falling"}[rising]
        raise MeasureError(f"y never crosses {level:g}{direction}")
    i = hits[0]
    return _interpolate(x[i], x[i + 1], y[i], y[i + 1], level, log_x)


def _magnitude(freq, mag):
    freq, mag = _pair(freq, mag, "freq", "mag", complex_y=True)
    mag = np.abs(mag)
    _increasing(freq, "freq")
    if np.any(freq <= 0):
        raise MeasureError("freq: must be positive")
    if mag.max() <= 0:
        raise MeasureError("mag: zero everywhere")
    return freq, mag


def upper_3db(freq, mag):
    """Frequency above the maximum where |mag| falls to max/sqrt(2), log-interpolated."""
    freq, mag = _magnitude(freq, mag)
    peak = int(np.argmax(mag))
    level = mag[peak] / math.sqrt(2)
    hits = _crossings(freq[peak:], mag[peak:], level, rising=False)
    if hits.size == 0:
        raise MeasureError("magnitude does not fall 3 dB above its maximum within the data")
    i = peak + hits[0]
    return _interpolate(freq[i], freq[i + 1], mag[i], mag[i + 1], level, True)


def lower_3db(freq, mag):
    """Frequency below the maximum where |mag| falls to max/sqrt(2), log-interpolated."""
    freq, mag = _magnitude(freq, mag)
    peak = int(np.argmax(mag))
    level = mag[peak] / math.sqrt(2)
    # Walk down from the peak so that the crossing nearest the maximum is found.
    low_freq = freq[: peak + 1][::-1]
    low_mag = mag[: peak + 1][::-1]
    hits = _crossings(low_freq, low_mag, level, rising=False)
    if hits.size == 0:
        raise MeasureError("magnitude does not fall 3 dB below its maximum within the data")
    i = hits[0]
    return _interpolate(low_freq[i], low_freq[i + 1], low_mag[i], low_mag[i + 1], level, True)


# GAIN

def gain_error_db(gain, nominal):
    """20*log10(|gain|/nominal), signed. gain may be complex, scalar or array."""
    nominal = _scalar(nominal, "nominal", positive=True)
    scalar = np.ndim(gain) == 0
    values = _vector(np.atleast_1d(gain), "gain", complex_ok=True)
    size = np.abs(values)
    if np.any(size == 0):
        raise MeasureError("gain: zero magnitude")
    error = 20 * np.log10(size / nominal)
    return float(error[0]) if scalar else error


# SETTLING

def settling_time(t, v, t0, final, tol):
    """Time after t0 from which |v - final| <= tol for the rest of the record.

    final must come from an operating point of the same deck, never from the
    end of the record. A record whose last sample is outside the band (still
    moving, or clamped away from final) raises MeasureError. The crossing into
    the band is interpolated linearly, and 0 is returned when the record is
    inside the band from t0 on. The result is in the unit of t.
    """
    t, v = _pair(t, v, "t", "v")
    t0 = _scalar(t0, "t0")
    final = _scalar(final, "final")
    tol = _scalar(tol, "tol", positive=True)
    _increasing(t, "t", strict=False)
    if not t[0] <= t0 < t[-1]:
        raise MeasureError(f"t0 = {t0:g} is outside the record ({t[0]:g} to {t[-1]:g})")

    error = np.abs(v - final)
    if error[-1] > tol:
        raise MeasureError(
            f"record ends {error[-1]:g} from the final value, outside the band of {tol:g}")

    start = int(np.searchsorted(t, t0, side="left"))
    outside = np.nonzero(error[start:] > tol)[0]
    if outside.size == 0:
        return 0.0
    i = start + outside[-1]
    if t[i + 1] == t[i]:
        return float(t[i + 1] - t0)
    entered = _interpolate(t[i], t[i + 1], error[i], error[i + 1], tol, False)
    return max(entered, t0) - t0


# LOOP GAIN

def phase_margin(freq, loop):
    """Phase margin in degrees from the complex loop gain T.

    T is defined so that the closed loop is A/(1+T), which makes T positive
    at low frequency for negative feedback. The phase is unwrapped from the
    lowest frequency and interpolated at the first point where |T| falls
    through 1, in log frequency. It is then taken in (-360, 0] degrees before
    the margin 180 + phase(T) is formed, because a nested slower loop can add a
    whole turn to the unwrapped phase below the crossing.
    """
    freq, loop = _pair(freq, loop, "freq", "loop", complex_y=True)
    if not np.iscomplexobj(loop):
        raise MeasureError("loop: complex values are needed for a phase")
    _increasing(freq, "freq")
    if np.any(freq <= 0):
        raise MeasureError("freq: must be positive")
    size = np.abs(loop)
    if np.any(size == 0):
        raise MeasureError("loop: zero magnitude")
    size_db = 20 * np.log10(size)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    hits = _crossings(freq, size_db, 0.0, rising=False)
    if hits.size == 0:
        raise MeasureError("|T| never falls through 1 within the data")
    i = hits[0]
    fraction = (0.0 - size_db[i]) / (size_db[i + 1] - size_db[i])
    phase_at = phase[i] + fraction * (phase[i + 1] - phase[i])
    phase_at = -((-phase_at) % 360.0)
    return float(180.0 + phase_at)


def double_injection_loop_gain(v_forward, v_return, i_forward, i_return):
    """Loop gain T from Middlebrook's two injections at one break point.

    Run 1 drives an AC voltage source in series with the loop. v_forward is the
    node voltage on the side that feeds the loop input and v_return the one on
    the side driven by the loop output. Run 2 sets that source to 0 and drives an
    AC current source into the break point. i_forward and i_return are the
    currents that flow from the break point into the forward side and into the
    return side. With Tv = -v_return/v_forward and Ti = i_return/i_forward,

        T = (Tv*Ti - 1) / (Tv + Ti + 2),

    the same as 1/(1+T) = 1/(1+Tv) + 1/(1+Ti). The sign of T matches
    phase_margin. Inputs are complex arrays (or scalars) over one frequency
    sweep, and the injection amplitudes cancel.
    """
    arrays = [np.atleast_1d(np.asarray(value)) for value in (v_forward, v_return, i_forward, i_return)]
    names = ("v_forward", "v_return", "i_forward", "i_return")
    arrays = [_vector(array, name, complex_ok=True).astype(complex) for array, name in zip(arrays, names)]
    if len({array.size for array in arrays}) != 1:
        raise MeasureError("probe quantities differ in length")
    v_forward, v_return, i_forward, i_return = arrays
    if np.any(v_forward == 0) or np.any(i_forward == 0):
        raise MeasureError("a forward probe quantity is zero")
    tv = -v_return / v_forward
    ti = i_return / i_forward
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("the two injections give a singular combination")
    return (tv * ti - 1) / denominator


def tian_loop_gain(v_load_voltage, i_probe_voltage, v_load_current):
    """Loop gain T from a zero-volt probe source and a current injection.

    The probe is a voltage source in series with the loop, from the driving
    side x to the loaded side y, and the current is injected into y. Run 1
    drives the source with 1 (no current): v_load_voltage is v(y) and
    i_probe_voltage the current that flows from x through the probe into y.
    Run 2 injects 1 A into y with the source at 0: v_load_current is v(y).
    With D = v_load_voltage, I = i_probe_voltage and Z = v_load_current,

        T = (D - D**2 - Z*I) / (D**2 + Z*I),

    which is the return ratio H*Zl/(Zl + Zo) of a loop whose driving side has
    output impedance Zo and whose loaded side has impedance Zl. The sign of T
    matches phase_margin. Differential loops pass the differences of the two
    sides with the probes driven at +1/2 and -1/2.
    """
    names = ("v_load_voltage", "i_probe_voltage", "v_load_current")
    arrays = [np.atleast_1d(np.asarray(value)) for value in (v_load_voltage, i_probe_voltage, v_load_current)]
    arrays = [_vector(array, name, complex_ok=True).astype(complex) for array, name in zip(arrays, names)]
    if len({array.size for array in arrays}) != 1:
        raise MeasureError("probe quantities differ in length")
    load, current, impedance = arrays
    denominator = load ** 2 + impedance * current
    if np.any(denominator == 0):
        raise MeasureError("the two injections give a singular combination")
    return (load - load ** 2 - impedance * current) / denominator


# TONES AND DISTORTION

def _uniform(t, v, start, stop, count):
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, t, v)


def tone(t, v, freq):
    """Amplitude, phase and DC of a sine at a known frequency, by least squares.

    The record is first resampled to a uniform grid so that dense time steps do
    not weigh more. The model is dc + amplitude*sin(2*pi*freq*t + phase), phase
    in degrees, and the record must span at least one period.
    """
    t, v = _pair(t, v, "t", "v", minimum=4)
    freq = _scalar(freq, "freq", positive=True)
    _increasing(t, "t", strict=False)
    span = t[-1] - t[0]
    if span * freq < 1:
        raise MeasureError("record is shorter than one period")
    count = max(t.size, int(math.ceil(32 * span * freq)))
    grid, samples = _uniform(t, v, t[0], t[-1], count)
    angle = 2 * np.pi * freq * grid
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(grid)])
    (sine, cosine, dc), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    amplitude = math.hypot(sine, cosine)
    phase = math.degrees(math.atan2(cosine, sine))
    return float(amplitude), float(phase), float(dc)


def period_average(t, v, period):
    """Mean of v over one period centred on each point of a uniform grid.

    The record is resampled at 64 points a period, and the window runs from
    half a period before to half a period after each returned time, so a tone
    of that period averages out and a step shows at its own time. The record
    must span at least two periods. Returns (times, averages).
    """
    t, v = _pair(t, v, "t", "v", minimum=4)
    period = _scalar(period, "period", positive=True)
    _increasing(t, "t", strict=False)
    span = t[-1] - t[0]
    if span < 2 * period:
        raise MeasureError("record is shorter than two periods")
    points = 64
    count = int(math.floor(span / period * points))
    grid, samples = _uniform(t, v, t[0], t[0] + count * period / points, count)
    running = np.concatenate(([0.0], np.cumsum(samples)))
    averages = (running[points:] - running[:-points]) / points
    centres = grid[: averages.size] + (period - period / points) / 2
    return centres, averages


def thd_dbc(t, v, freq, harmonics=5):
    """Total harmonic distortion in dBc over harmonics 2 to `harmonics`.

    The last whole number of periods of the record is resampled uniformly and
    transformed, which is coherent, so no window is applied. The time step of
    the run must resolve the harmonics, because linear resampling adds its own.
    """
    t, v = _pair(t, v, "t", "v", minimum=4)
    freq = _scalar(freq, "freq", positive=True)
    harmonics = int(harmonics)
    if harmonics < 2:
        raise MeasureError("harmonics: at least 2")
    _increasing(t, "t", strict=False)
    periods = int(math.floor((t[-1] - t[0]) * freq * (1 + 1e-9)))
    if periods < 1:
        raise MeasureError("record is shorter than one period")
    per_period = 64
    while per_period < 4 * harmonics:
        per_period *= 2
    stop = t[-1]
    start = stop - periods / freq
    _, samples = _uniform(t, v, start, stop, periods * per_period)
    spectrum = np.abs(np.fft.rfft(samples))
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise MeasureError("no fundamental in the record")
    power = sum(spectrum[k * periods] ** 2 for k in range(2, harmonics + 1))
    if power == 0:
        raise MeasureError("harmonics are exactly zero, distortion is below resolution")
    return float(10 * math.log10(power / fundamental ** 2))


# NOISE

def integrated_noise(freq, density, f_low, f_high):
    """RMS value over f_low..f_high of a noise density in V/sqrt(Hz).

    The power density is integrated by the trapezoid rule on the given points,
    with the band ends interpolated linearly in power.
    """
    freq, density = _pair(freq, density, "freq", "density")
    f_low = _scalar(f_low, "f_low", positive=True)
    f_high = _scalar(f_high, "f_high", positive=True)
    _increasing(freq, "freq")
    if np.any(density < 0):
        raise MeasureError("density: negative values")
    if not f_low < f_high:
        raise MeasureError("f_low must be below f_high")
    if f_low < freq[0] or f_high > freq[-1]:
        raise MeasureError(f"band {f_low:g} to {f_high:g} Hz is outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    power = density ** 2
    inside = (freq > f_low) & (freq < f_high)
    band_freq = np.concatenate([[f_low], freq[inside], [f_high]])
    band_power = np.concatenate([[np.interp(f_low, freq, power)], power[inside],
                                 [np.interp(f_high, freq, power)]])
    return float(math.sqrt(np.trapezoid(band_power, band_freq)))


# WORST CASE

def worst(values, kind):
    """Worst of several figures: 'max', 'min', or 'abs' (largest magnitude, sign kept)."""
    if isinstance(values, dict):
        values = list(values.values())
    array = _vector(values, "values")
    if kind == "max":
        return float(array.max())
    if kind == "min":
        return float(array.min())
    if kind == "abs":
        return float(array[int(np.argmax(np.abs(array)))])
    raise MeasureError(f"unknown kind {kind!r}, use 'max', 'min' or 'abs'")
