# Trim DAC layout: track order from Python's string hash order

## What happened

Two clean-clone `.ci/run`s stopped in pytest at test_floorplan, with the
wire loads of the nets at the trim DAC's pins committed one fF away from what
the floorplan of the freshly drawn layouts gave: dac_loop 6 fF against 5 fF
in the run of a9283e8, and fp 38 fF against 37 fF in the run of f8d3b21
(2026-12-24, 21:05 UTC). In the second run layout/pbs_trimdac.py was the
committed one, unchanged since the loads were written, yet the pins eo, fp
and fn of the clean clone's GDS sat up to 4.8 um from those of the working
tree's.

## Cause

The channel planner of layout/pbs_trimdac.py fills each track row with the
nets that are ready, sorted by the left end of their span. Nets whose spans
start at the same x kept the order of a Python set of strings, which changes
from one process to the next with the string hash seed. The pins and the
tracks behind them moved with it. The first failure was put down at the time
to a GDS that make had not redrawn; the second, with an unchanged script,
showed the real cause.

## Fix

Ties are broken by the net's name, so the drawing no longer depends on the
hash seed, and `make floorplan` wrote the loads again (dac_loop 6 fF, fn
39 fF, fp 38 fF). tests/test_layout_repeatable.py draws every block under
two hash seeds and compares the shapes and labels; with the old sort it fails
on pbs_trimdac. The other seven scripts gave the same drawing under seeds 0,
7 and 123.
