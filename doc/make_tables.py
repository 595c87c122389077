"""Writes the datasheet's result tables from one sign-off run folder.

Usage: make_tables.py RUN_DIR OUT.rst, where RUN_DIR is
build/signoff/putbackservo of a whole `signoff run`. Every figure comes from
that run's values.csv, the fn bench's post log and the model bench's log at
each corner. A missing file or figure stops the script.
"""

import collections
import csv
import os
import re
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
LINE = re.compile(r"^(\w+) = (\S+)$")
CHANNEL = "transistors, eight blocks extracted, comparator from its schematic"

# row (or a tuple of rows shown as one), label, limit, source, format, kind (worst picks max, min, the
# largest magnitude, or range)
ROWS = [
    ("gain_error", "a) Gain error at 10 kHz, five codes (dB)", "≤ 0.5", CHANNEL, "{:.3f}", "max"),
    ("bandwidth", "b) Upper −3 dB bandwidth at 36 dB (kHz)", "≥ 250", CHANNEL, "{:.0f}", "min"),
    ("hp_corner", "c) Slow-mode high-pass corner, five codes (Hz)", "30 to 600", CHANNEL, "{:.0f}", "range"),
    (tuple(f"gain_mismatch_code{code}" for code in range(5)),
     "a) over mismatch, \\|mean\\| + 3σ of 30 samples, five codes (dB)", "≤ 0.5", CHANNEL, "{:.3f}", "abs"),
    ("offset", "d) Output offset, \\|mean\\| + 3σ of 30 samples (mV)", "≤ 20", CHANNEL, "{:.1f}", "abs"),
    ("offset_corners", "d) at the other corners, same samples (mV)", "≤ 20", CHANNEL, "{:.1f}", "abs"),
    ("settling", "e) Settling after a 12 to 36 dB change, either sign (µs)", "≤ 500", CHANNEL, "{:.0f}",
     "max"),
    ("tone_settling", "e) with the 10 kHz tone, two signs and two phases (µs)", "≤ 500", CHANNEL, "{:.0f}",
     "range"),
    ("noise", "f) Input noise, 100 Hz to 100 kHz, 36 dB (µVrms)", "≤ 30", CHANNEL + ", .noise", "{:.1f}",
     "max"),
    ("supply_current", "g) Supply current (µA)", "≤ 1100 at tt", CHANNEL, "{:.0f}", "max"),
    ("function_gain", "Tone gain error from power-up, 36 dB (dB)", "≤ 0.5", CHANNEL, "{:.3f}", "max"),
    ("function_dc", "Output DC from power-up, tone on (mV)", "±20", CHANNEL, "{:.2f}", "range"),
    ("stability_main", "Phase margin, main loop, five codes (deg)", "≥ 50", CHANNEL, "{:.0f}", "min"),
    ("stability_main_cm", "Phase margin, main common-mode loop (deg)", "≥ 45", CHANNEL, "{:.0f}", "min"),
    ("stability_integrator", "Phase margin, integrator loop, both modes (deg)", "≥ 45", CHANNEL, "{:.0f}",
     "min"),
    ("stability_integrator_cm", "Phase margin, integrator common-mode loop (deg)", "≥ 45", CHANNEL,
     "{:.0f}", "min"),
    ("stability_replica", "Phase margin, replica loop, five modes (deg)", "≥ 45", CHANNEL, "{:.0f}", "min"),
    ("stability_trimdac", "Phase margin, trim DAC reference loop, lines low and th high (deg)", "≥ 45", CHANNEL,
     "{:.0f}", "min"),
    ("startup", "Start-up from a 10 µs ramp, codes 0 and 4 (µs)", "≤ 1000", CHANNEL, "{:.0f}", "max"),
    ("thd", "THD at 1 Vpp, 10 kHz, 36 dB, stretch (dBc)", "≤ −60", CHANNEL, "{:.1f}", "max"),
    ("model_agreement", "Model against transistors, slow corner, five codes (%)", "≤ 15",
     "model and " + CHANNEL, "{:.1f}", "max"),
    ("model_corner", "c) on the model, five codes (Hz)", "30 to 600", "model", "{:.0f}", "range"),
    ("search_offset", "DC-mode offset at tap 4 right after the search, \\|mean\\| + 3σ of 30 samples (mV)", "≤ 20",
     CHANNEL, "{:.1f}", "abs"),
    ("search_residual", "DC-mode offset right after the search, worst of five taps (mV)", "≤ 20", CHANNEL, "{:.1f}",
     "max"),
    ("search_valid", "Taps valid after a quiet search", "5", CHANNEL, "{:.0f}", "min"),
    ("search_tap4_valid", "Tap 4 valid after a quiet search of tap 4 alone", "1", CHANNEL, "{:.0f}", "min"),
    ("search_tone_valid", "Tap 4 valid after a search with the tone on, at one tone phase", "0", CHANNEL, "{:.0f}", "max"),
    ("search_time", "Search time, cal to busy low (µs)", "≤ 500", CHANNEL, "{:.0f}", "max"),
    ("dc_gain", "DC-mode gain error for a 5 mV step at 36 dB (dB)", "±0.5", CHANNEL, "{:.3f}", "range"),
    ("dc_exit_settling", "DC mode left with the tone on, settling (µs)", "≤ 500", CHANNEL, "{:.0f}", "max"),
    ("dc_exit_settling_held", "DC mode left after a long DC mode, 1 mV input move, settling (µs)", "≤ 500",
     CHANNEL, "{:.0f}", "max"),
    ("hold_change_settling", "e) from a long DC mode at 12 dB, 1 mV input move, settling (µs)", "≤ 500",
     CHANNEL, "{:.0f}", "max"),
    ("search_drift", "DC-mode output drift, trim of a 27 C search held (mV/K)", "±0.5", CHANNEL, "{:.3f}",
     "range"),
    ("dc_search_residual", "DC-mode output after the operating-point search at 27 C (mV)", "±20", CHANNEL,
     "{:.1f}", "range"),
    ("noise_trim", "f) with the trim at full scale (µVrms)", "≤ 30", CHANNEL + ", .noise", "{:.1f}", "max"),
]


def fail(message):
    sys.exit(f"make_tables: {message}")


def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        fail(f"no {path}")
    values = collections.defaultdict(lambda: collections.defaultdict(list))
    with open(path) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            values[record["row"]][corner].append(float(record["value"]))
    return values


def read_log(path):
    if not os.path.isfile(path):
        fail(f"no {path}")
    figures = collections.defaultdict(list)
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if match:
                figures[match.group(1)].append(float(match.group(2)))
    return figures


def cell(values, fmt, kind):
    if not values:
        return "not run"
    if kind == "range":
        low, high = min(values), max(values)
        return fmt.format(low) if fmt.format(low) == fmt.format(high) else f"{fmt.format(low)} to {fmt.format(high)}"
    if kind == "abs":
        return fmt.format(max(abs(value) for value in values))
    return fmt.format(max(values) if kind == "max" else min(values))


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + row[0])
        lines += ["     - " + entry for entry in row[1:]]
    return "\n".join(lines) + "\n"


def rows_table(values):
    body = []
    for names, label, limit, source, fmt, kind in ROWS:
        names = names if isinstance(names, tuple) else (names,)
        for name in names:
            if name not in values:
                fail(f"row {name} is not in values.csv")
        cells = [cell([value for name in names for value in values[name].get(corner, [])], fmt, kind)
                 for corner in CORNERS]
        body.append([label, limit] + cells + [source])
    return table(["Row", "Limit"] + CORNERS + ["Source"], body)


def supply_table(run):
    body = []
    for name, label, fmt in (("idd_ua", "Supply current (µA)", "{:.1f}"),):
        entries = []
        for corner in CORNERS:
            figures = read_log(os.path.join(run, "spec", "fn", corner, "post.log"))
            if not figures.get(name):
                fail(f"fn at {corner} printed no {name}")
            entries.append(fmt.format(figures[name][0]))
        body.append([label] + entries)
    return table(["Figure"] + CORNERS, body)


def search_table(run):
    body = []
    for tap in range(5):
        entries = []
        for corner in CORNERS:
            figures = read_log(os.path.join(run, "spec", "search", corner, "post.log"))
            name = f"residual_tap{tap}_mv"
            if not figures.get(name):
                fail(f"search at {corner} printed no {name}")
            entries.append(f"{figures[name][0]:.1f}")
        body.append([f"DC-mode offset at tap {tap} after one search (mV)"] + entries)
    for name, label, fmt in (("drift_mv_per_k", "Drift, −40 to 105 C (mV/K)", "{:.3f}"),
                             ("supply_mv_per_mv", "Supply sensitivity, vdd ± 2 % (mV/mV)", "{:.2f}"),
                             ("trim_code", "Trim code found at 27 C, tap 4", "{:.0f}")):
        entries = []
        for corner in CORNERS:
            figures = read_log(os.path.join(run, "spec", "dcmode", corner, "run.log"))
            if not figures.get(name):
                fail(f"dcmode at {corner} printed no {name}")
            entries.append(fmt.format(figures[name][-1]))
        body.append([label] + entries)
    return table(["Figure"] + CORNERS, body)


def apart(model, transistor):
    return f"{(model - transistor) / transistor * 100:+.0f} %"


def model_table(run, values):
    body = []
    pairs = [
        ("Slow corner at 36 dB (Hz)", "fhp_hz", -1, "hp_corner", "{:.0f}"),
        ("Bandwidth at 36 dB (kHz)", "bw_khz", 0, "bandwidth", "{:.0f}"),
        ("Offset, \\|mean\\| + 3σ (mV)", "vos_mv", 0, None, "{:.1f}"),
        ("Input noise (µVrms)", "vn_uvrms", 0, "noise", "{:.2f}"),
        ("Settling, worst sign (µs)", "t_settle_us", None, "settling", "{:.0f}"),
        ("Settling with the tone, worst case (µs)", "tone_t_settle_us", None, "tone_settling", "{:.0f}"),
    ]
    for label, figure, index, row, fmt in pairs:
        model_entries, transistor_entries, gap_entries = [], [], []
        for corner in CORNERS:
            figures = read_log(os.path.join(run, "spec", "model", corner, "command.log"))
            if not figures.get(figure):
                fail(f"the model bench at {corner} printed no {figure}")
            model_value = max(figures[figure]) if index is None else figures[figure][index]
            if row is None:
                source = "offset" if corner == "tt" else "offset_corners"
                measured = values[source].get(corner, [])
            else:
                measured = values[row].get(corner, [])
            if not measured:
                fail(f"no {row or 'offset'} at {corner}")
            # hp_corner lists codes 0 to 4, and the model's figure is code 4's
            if row == "hp_corner":
                transistor = measured[-1]
            elif row is None:
                # the offset rows list mean - 3 sigma and mean + 3 sigma
                transistor = max(abs(value) for value in measured)
            else:
                transistor = max(measured)
            model_entries.append(fmt.format(model_value))
            transistor_entries.append(fmt.format(transistor))
            gap_entries.append(apart(model_value, transistor))
        body.append([label + ", model"] + model_entries)
        body.append([label + ", transistors"] + transistor_entries)
        body.append([label + ", model against transistors"] + gap_entries)
    return table(["Figure"] + CORNERS, body)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: make_tables.py RUN_DIR OUT.rst")
    run, out = sys.argv[1:]
    values = read_values(run)
    text = [
        ".. Generated by doc/make_tables.py from the sign-off run folder; do not edit.",
        "",
        ".. _rows:",
        "",
        rows_table(values),
        ".. _supply:",
        "",
        supply_table(run),
        ".. _search:",
        "",
        search_table(run),
        ".. _model:",
        "",
        model_table(run, values),
    ]
    with open(out, "w") as handle:
        handle.write("\n".join(text))


if __name__ == "__main__":
    main()
