# Floorplan loads taken from a stale DAC layout

The first clean-clone `.ci/run` of the drawn trim DAC (a9283e8) stopped in
pytest: test_floorplan found 6 fF committed on dac_loop where the floorplan
of the freshly built layouts gave 5 fF, in pbs_channel and in the stab bench.

## Cause

The wire loads were written by `make floorplan` from build/gds/pbs_trimdac.gds
while the DAC's script was still changing. The script moved the eg pin after
that GDS was written, and make saw no reason to redraw it before the
floorplan ran.

## Fix

The DAC's GDS was deleted and redrawn from the committed script, and
`make floorplan` wrote the loads again (dac_loop 5 fF, fp and fn 38 fF). The
clean-clone run of 3934840 passed the test.
