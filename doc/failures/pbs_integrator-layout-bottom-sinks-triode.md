# Integrator: DC gain below 60 dB with the bottom sinks in triode

## What happened

Before the integrator was drawn, we ran its new gain deck (benches/blocks/integrator_gain.sp) on the schematic with `signoff sim signoff/pbs_integrator.toml integrator_gain --corner C --schematic`. The open-loop differential gain at 1 Hz came out at 59.95 dB at tt, 59.80 dB at ss_cold and 59.12 dB at ff_hot, so the block's 60 dB budget was missed at every corner. The earlier block deck integrator_ol.sp, run through sizing/runblock.py, gives 63.6 dB at tt for the same netlist.

## Cause

- signoff runs ngspice with the PDK's initialisation (`ngbehavior=hsa`), in which w is the total width and nf divides it. sizing/runblock.py does not load it, so its multi-finger devices differ, and the folding branch there carried about 3.1 µA instead of the 4 µA that the schematic intends.
- At the intended 4 µA the weak diode xnb2 (w=0.42, l=2) left only 0.114 to 0.135 V on the bottom sinks xbot1/xbot2 across the three corners, against a vdsat of 0.107 to 0.154 V. The sinks sat in triode (8.3 µS of gds each at tt, against 0.9 µS once they are saturated), and the lower half of the cascode no longer raised the output resistance.

## Fix

xnb2 is now l=4 (w unchanged). The sinks get 0.233 V at tt, 0.209 V at ss_cold and 0.256 V at ff_hot, close to the 0.2 V that the sizing intended. The lowest output level that keeps xcn1/xcn2 in saturation is then about 0.37 V at ff_hot, well below the 0.64 V that the ±0.35 V swing reaches there.

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| DC gain, xnb2 l=2 (dB) | 59.95 | 59.80 | 59.12 | schematic |
| DC gain, xnb2 l=4 (dB) | 62.79 | 62.10 | 62.80 | schematic |
| DC gain, xnb2 l=4 (dB) | 62.79 | 61.99 | 62.90 | extracted layout, `signoff run signoff/pbs_integrator.toml` |
| Integrator loop phase margin, worst mode (deg) | 86.2 | 86.7 | 85.7 | schematic, channel stab bench |
| Integrator common-mode phase margin (deg) | 90.8 | 94.8 | 87.8 | schematic, channel stab bench |

The two phase margins come from the channel's stab bench, run one corner at a time with `signoff sim` on a copy of the channel configuration that pointed at the changed schematic. The datasheet gives 86/87/86 and 93/97/90 degrees before the change. We did not rerun the other channel benches.
