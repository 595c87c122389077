# Block decks run without the kit's ngspice settings

The integrator's open-loop gain came out at 63.6 dB from `sizing/runblock.py`
and at 59.95 dB from `signoff sim` on the same schematic at tt. The crossing
figures of the block decks in doc/crossings.md had been made the first way.

## Cause

signoff starts ngspice with `set ngbehavior=hsa`, which makes a device's nf
split its W as the kit's models expect. The project's own runners (the block
deck runner, the gm/ID sweep and the model's local runs) wrote no start-up file,
so devices of several fingers simulated as wider single devices.

## Fix

`sizing/kit.py` writes the kit's start-up settings into each run folder, and
every own runner calls it. The replica and pseudo-resistor decks, whose devices
have one finger each, gave the same figures before and after the change
(replica_modes at tt). The block-deck crossing figures in doc/crossings.md
from before this change are marked as such.

The integrator's gain under signoff was then found below its 60 dB budget, with
its bottom sinks in triode (see pbs_integrator-layout-bottom-sinks-triode.md).
