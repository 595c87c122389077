# Replica lag deck read no time constant

The first run of the model's replica lag deck at tt (schematic) stopped with
"the stack conducts no current". The stack's conductance, taken as the
differential current through the stack with 1 mV across each side, went
negative at a few points after each mode change and alternated by a factor of
four between time points at the end of the fast-mode record.

## Cause

Two effects, both in the deck and not in the circuit:

- The gate charge that the stack carries while vbn moves flows through the
  same sources as the signal current, and with 1 mV across the stack it is
  comparable to that current. The trapezoidal rule then rang on it.
- Leaving fast mode undershoots. On the way from fast mode to exit step 1 the
  conductance falls to a few percent of its new value for about 5 µs before it
  rises to it, so a time taken at the first crossing of 1/e of the way read
  0.25 µs.

## Fix

The deck puts 10 mV across each side and runs with Gear integration. The time
constant is the last time the conductance is more than 1/e of the way (in log)
from the new mode's operating point, on either side, and spikes of the wrong
sign are left out. At tt on the schematic (model/extract.py run outside
signoff, 2026-12-23 about 09:40 UTC) this gave 3, 15, 22, 51 and 124 µs on
entering fast mode, the three exit steps and slow mode. The model bench at tt
with the servo core extracted (`signoff sim signoff/putbackservo.toml model
--corner tt`, 09:52 UTC) then put the model's settling after a gain change at
72.6 µs, within 5 % of the settle bench's 69 µs in the sign-off run of
c878680.
