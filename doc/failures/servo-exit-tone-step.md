# Step at the end of fast mode with a tone present

With 40 mV of input DC and a 5 mV peak 10 kHz tone, a 12 to 36 dB change under
the sequencer (count 100) left the output, averaged over each tone period,
140 to 172 mV from its final value when fast mode ended. It then decayed at the
slow corner and came within 50 mV only 1.6 to 1.8 ms after the change at tt,
ss_cold and ff_hot, and later than 1.9 ms at ss_hot. This was measured on the
schematic of the first landed channel. The fn bench showed the same step after
power-up.

## Cause

The fast corner (10 to 18 kHz) lies above the tone, so in fast mode the
integrator carries most of the tone. When the corner drops about a hundredfold
in one step, the integrator keeps that instant's share of the tone as a DC
error, and it leaves at the slow corner.

## Fix

The sequencer leaves fast mode through three exit steps of 16 clocks each. The
replica adds a switched current for each step, so the corner falls by about
three times a step, and each step leaves only a residue that decays within one
or two tone periods. The benches that run the sequencer use count 32, because
fast mode itself only has to carry the DC change (under 100 us at every
corner). The settle bench now runs the case with the tone in two phases and
each sign, held by the tone_settling row.

With the exit steps, the settle bench gave 92 to 205 us at tt and 273 to
275 us at ss_hot for the tone case, and fn's output DC at tt fell from -2.2 mV
to -0.01 mV (`signoff sim`, schematic, 2026-12-23 01:10 to 01:30 UTC). A copy
with the exit steps removed gave 1611 us at tt.
