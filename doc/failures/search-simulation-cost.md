# Offset search too slow to simulate over mismatch

The first transistor-level search of tap 4 alone (150 us of channel with the
logic through d_cosim) took 115 s at tt, and its operating point about 10 s
against 3 s without the new blocks. Thirty samples at four corners would have
taken about 230 CPU-minutes, past the 150 that CI may use.

## Cause

Three things added up, found by running the same deck with each new block
replaced by a resistor:

- The comparator was clocked on every cycle of the 250 kHz clock. Each clock
  edge through a bridge and each regeneration restarts the solver's time step,
  and ngspice holds trtol at 1 with XSPICE devices present, so every clock cost
  about 140 time points.
- The trim DAC drew its reference and source resistors as strings of separate
  10 kohm units, more than 250 devices, each adding nodes to every time point.
- The DAC's gate filters use leakage-level pseudo-resistors, which need gmin
  stepping whenever a code changes in an operating point.

## Fix

- The logic drives the comparator's clock (comp_clk) once for each decision
  from a falling-edge flop, so the comparator evaluates 11 times a tap instead
  of 24 times, and never outside a search. This also halves its kickback and
  power.
- Each series string of the DAC is one device of the summed length, which is
  also what netgen compares a drawn string against.
- A bench build of the logic (FIRST_TAP = 4) searches tap 4 alone, as the
  mismatch row needs.

A tap-4 search then takes about 60 s at tt. The mismatch row runs its 30
samples at tt in CI, and the other three corners are a make target
(`make search-mismatch`).

A poly-resistor gate filter in place of the pseudo-resistors made the operating
point as fast as without the DAC, but raised the DAC's noise to 150 nV/rtHz at
1 kHz referred to the input (trimdac_noise.sp at tt), because 15 Mohm and 10 pF
pass the reference loop's flicker noise and add the resistor's own. The
pseudo-resistors stay.

Figures are from `signoff sim` runs of the search_tap4 and dcmode benches at tt
on the schematic, and from copies of their decks with blocks replaced.
