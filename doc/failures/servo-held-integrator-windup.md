# Servo held: the integrator wound up during a long DC mode

## What happened

Row e) and dc_exit_settling were met only when DC mode was short. The dchold
bench starts from the operating point of a long DC mode (hold high, the trim
searched by operating points at 40 mV, the input then moved to 39 mV) and lets
the logic leave it at 36 dB with count 32. On the extracted channel at tt
(`signoff sim signoff/putbackservo.toml dchold --corner tt`, 2026-12-24, before
the fix) tap 0 held code 12 with a residual of −8.9 mV, and 700 µs after the
change to 36 dB the output was still 0.80 V from final. From tap 4 the output
was still at the rail (1.77 V from final) 700 µs after DC mode was left. Both
rows gave no figure.

## Cause

With hold high the injector is off, but the integrator kept integrating the
output's DC-mode residual through the pseudo-resistor, and nothing pulled it
back, so after a long enough DC mode it sat at its output limit. Fast mode then
had count clocks to bring it back from the limit with the output at a rail,
where the pseudo-resistor passes little current, and the exit steps and slow
mode left the rest to creep for milliseconds. The settle bench starts in
servo mode and the search bench leaves DC mode about 250 µs after entering it,
so neither showed it.

## Fix

pbs_integrator gained the port hold and a reset switch per side
(nfet_01v8_lvt, 1/2 µm) from each output to its input pair's gate, the node
that the channel ties to the capacitor's summing node. While hold is high the
integrator is a follower and sits at its own offset, so leaving hold always
starts from there, as a start from reset does. The layout has the two
switches at the ends of the N row and a hold track; DRC and LVS are clean.

After the fix, on the extraction, dchold gives 58.9 µs from tap 0 and 59.0 µs
from tap 4 at tt, 55.5 and 55.5 µs at ss_cold, and 67.6 and 67.6 µs at ff_hot
(`signoff sim` at each corner, 2026-12-24; the tt run had the wire loads from
before the hold net reached the floorplan, the other two the present ones). The switch's off-state leakage into the
summing node is the concern of design review DR-21: the offset row at ff_hot
over its 30 samples gave a mean of about 0 mV and |mean| + 3σ of 8.7 mV
(`signoff sim ... offset --corner ff_hot` on the extraction, same day).

The clean-clone `.ci/run` of fa9621c (2026-12-24, 22:45 to 23:32 UTC) gave
hold_change_settling 58.9, 55.5, 73.4 and 67.6 µs and dc_exit_settling_held
59.0, 55.5, 73.5 and 67.6 µs at tt, ss_cold, ss_hot and ff_hot, on the
extraction with the comparator from its schematic.
