# Search benches: the comparator's latch at the default tolerance

## What happened

The clean-clone `.ci/run` of a5856fa (2026-12-24, 21:17 to 22:02 UTC) failed
three rows at ff_hot: search_tap4_valid (0), search_valid (4 taps) and
search_residual (109.7 mV at tap 0). In both benches the first tap searched
ended one code off, and its two check decisions agreed.

## Cause

A record of the tap-4 search at ff_hot with the comparator's nodes saved
(`signoff sim ... search_tap4 --corner ff_hot --samples 0`, run copies
outside the project, on the extraction with the comparator from its
schematic) showed the channel's output steady at +23.2 mV at
code 174 and the preamplifier's outputs 0.222 V apart, the right way, yet
the latch resolved low at that decision. Twenty microseconds later the same
code and the same input gave the right decision. The search transients ran at
ngspice's default relative tolerance of 1e-3, chosen for their cost; at
that tolerance the solver's step over the latch's regeneration can land on
the wrong state. The same deck at 1e-4 marked the tap valid and left
1.3 mV. Which decision goes wrong depends on the
rest of the netlist: with the reset switches tied off the run still failed,
and with two trim DAC drawings from before the layout's net order was fixed it
passed (valid, 3.1 and 2.1 mV).

## Fix

search.sp and search_tap4.sp run their transients at sign-off's 1e-4 again.
The settling benches, which make no comparator decision, stay at 1e-3. At
ff_hot the tap-4 deck then took 219 CPU-seconds for its two runs, against
about 56 for one at 1e-3, so CI's CPU time grows.

The clean-clone `.ci/run` of fa9621c (2026-12-24, 22:45 to 23:32 UTC) then
met every search row at the four corners: five taps valid, search_residual
6.3 mV worst (ff_hot), search_tap4_valid 1 at each corner.
