"""Figures of the channel benches from the data that their decks write.

Run by signoff after each run of a deck, in the project root, with the run
folder in SIGNOFF_DIR. Prints 'name = value' lines. Any missing or unusable
record is an error, so the bench fails rather than printing a figure.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

CODES = range(5)
FREQ_TONE = 10e3
TOL_SETTLE = 0.050
TOL_CM = 0.020
TIME_CHANGE = 450e-6
TIME_RAMP = 10e-6


def data(name):
    return measure.read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), name))


def scale(record):
    return next(iter(record.values()))


def show(name, value):
    print(f"{name} = {value:.6g}")


def bw():
    record = data("bw.dat")
    show("f3db_khz", measure.upper_3db(scale(record), record["gain"]) / 1e3)


def hp():
    for code in CODES:
        record = data(f"hp{code}.dat")
        show("fhp_hz", measure.lower_3db(scale(record), record["gain"]))


def noise():
    gain = data("noise_gain.dat")["gain"][0]
    record = data("noise.dat")
    output = measure.integrated_noise(scale(record), record["onoise_spectrum"], 100.0, 100e3)
    show("vn_uvrms", output / gain * 1e6)


def settle():
    for polarity in ("1", "-1"):
        final = data(f"settle_final{polarity}.dat")["final"][0]
        record = data(f"settle{polarity}.dat")
        show("t_settle_us", measure.settling_time(scale(record), record["vd"], TIME_CHANGE, final, TOL_SETTLE) * 1e6)


def tone():
    final = data("tone_final.dat")["final"][0]
    record = data("tone.dat")
    time, average = measure.period_average(scale(record), record["vd"], 1 / FREQ_TONE)
    show("tone_t_settle_us", measure.settling_time(time, average, TIME_CHANGE, final, TOL_SETTLE) * 1e6)


# SEARCH AND DC MODE TIMES
TIME_CAL = 20e-6
TIME_CAL_TAP4 = 6e-6
TAP_WINDOWS = [(560e-6, 568e-6), (590e-6, 598e-6), (620e-6, 628e-6), (650e-6, 658e-6), (680e-6, 688e-6)]
DC_WINDOW = (530e-6, 538e-6)
DC_WINDOW_TAP4 = (124e-6, 132e-6)
STEP_BEFORE = (692e-6, 699e-6)
STEP_AFTER = (722e-6, 729e-6)
TIME_DC_LEFT = 760e-6


def window_mean(time, values, window):
    inside = (time >= window[0]) & (time <= window[1])
    if not np.any(inside):
        raise measure.MeasureError(f"no samples from {window[0]:g} to {window[1]:g} s")
    return float(np.mean(values[inside]))


def busy_fall(time, busy, window, time_cal=TIME_CAL):
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    after = time > time_cal
    keep = np.concatenate(([True], np.diff(time[after]) > 0))
    fall = measure.crossing(time[after][keep], busy[after][keep], vdd / 2, rising=False)
    if fall > window[0]:
        raise measure.MeasureError(f"busy falls at {fall * 1e6:.1f} us, after the DC-mode window opens")
    return fall, vdd


def search():
    record = data("search.dat")
    time, vd = scale(record), record["vd"]
    fall, vdd = busy_fall(time, record["busy"], DC_WINDOW)
    show("search_time_us", (fall - TIME_CAL) * 1e6)
    show("taps_valid", sum(window_mean(time, record[f"valid{tap}"], DC_WINDOW) > vdd / 2 for tap in range(5)))

    residuals = [window_mean(time, vd, window) * 1e3 for window in TAP_WINDOWS]
    for tap, residual in enumerate(residuals):
        show(f"residual_tap{tap}_mv", residual)
    show("residual_mv", max(abs(value) for value in residuals))

    moved = window_mean(time, vd, STEP_AFTER) - window_mean(time, vd, STEP_BEFORE)
    show("dc_gain_err_db", measure.gain_error_db(abs(moved) / 5e-3, 64.0))

    final = data("search_final.dat")["final"][0]
    grid, average = measure.period_average(time, vd, 1 / FREQ_TONE)
    show("exit_t_settle_us", measure.settling_time(grid, average, TIME_DC_LEFT, final, TOL_SETTLE) * 1e6)


def search_tap4():
    record = data("search_tap4.dat")
    time = scale(record)
    _, vdd = busy_fall(time, record["busy"], DC_WINDOW_TAP4, TIME_CAL_TAP4)
    show("valid4", int(window_mean(time, record["valid4"], DC_WINDOW_TAP4) > vdd / 2))
    show("vos_tap4_mv", window_mean(time, record["vd"], DC_WINDOW_TAP4) * 1e3)


# DC MODE HELD LONG
# The pins of the dchold bench are released just after the logic's edge at
# 10 us, when hold falls.
TIME_HOLD_LEFT = 10e-6


def dchold():
    final = data("dchold_final.dat")["final"][0]
    for tap, name in ((0, "change_t_settle_us"), (4, "exit_t_settle_us")):
        record = data(f"dchold{tap}.dat")
        show(name, measure.settling_time(scale(record), record["vd"], TIME_HOLD_LEFT, final, TOL_SETTLE) * 1e6)


def startup():
    for code in (0, 4):
        final = data(f"startup_final{code}.dat")
        record = data(f"startup{code}.dat")
        time = scale(record)
        differential = measure.settling_time(time, record["vd"], TIME_RAMP, final["final"][0], TOL_SETTLE)
        common = measure.settling_time(time, record["vc"], TIME_RAMP, final["final_cm"][0], TOL_CM)
        show("t_start_us", max(differential, common) * 1e6)


def fn():
    record = data("fn.dat")
    time = scale(record)
    last = time >= time[-1] - 1e-3
    amplitude, _, offset = measure.tone(time[last], record["vd"][last], FREQ_TONE)
    show("tone_err_db", abs(measure.gain_error_db(amplitude / 5e-3, 64.0)))
    show("dc_mv", offset * 1e3)
    show("idd_ua", float(np.mean(record["idd"][last])) * 1e6)


def thd():
    record = data("thd.dat")
    time = scale(record)
    last = time >= time[-1] - 0.5e-3
    show("thd_dbc", measure.thd_dbc(time[last], record["vd"][last], FREQ_TONE))


def loop(prefix):
    voltage = data(f"{prefix}.v.dat")
    current = data(f"{prefix}.i.dat")
    freq = scale(voltage)
    if not np.allclose(freq, scale(current)):
        raise measure.MeasureError(f"{prefix}: the two injections have different frequencies")
    vy1 = voltage["vy_re"] + 1j * voltage["vy_im"]
    i1 = voltage["i_re"] + 1j * voltage["i_im"]
    vy2 = current["vy_re"] + 1j * current["vy_im"]
    return measure.phase_margin(freq, measure.tian_loop_gain(vy1, i1, vy2))


def stab():
    for code in CODES:
        show("pm_dm_deg", loop(f"stab_main{code}"))
    for code in (0, 4):
        show("pm_cm_deg", loop(f"stab_maincm{code}"))
    for mode in (0, 1):
        show("pm_int_deg", loop(f"stab_int{mode}"))
    show("pm_int_cm_deg", loop("stab_intcm"))
    for mode in range(5):
        show("pm_rep_deg", loop(f"stab_rep{mode}"))
    for high in (0, 1):
        show("pm_dac_deg", loop(f"stab_dac{high}"))


BENCHES = dict(bw=bw, hp=hp, noise=noise, settle=settle, tone=tone, startup=startup, fn=fn, thd=thd, stab=stab,
               search=search, search_tap4=search_tap4, dchold=dchold)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{','.join(BENCHES)}}}")
    BENCHES[sys.argv[1]]()


if __name__ == "__main__":
    main()
