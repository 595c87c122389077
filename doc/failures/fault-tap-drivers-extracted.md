# Planted tap fault lost with the drawn gain network

The planted fault of row a) swapped the output inverters of the sel3 and sel4 drivers in circuits/pbs_gainnet.spice only. Once the channel configuration gave the gain network a layout key, every channel bench simulated its extraction, so a patch to the schematic alone no longer reached the simulated netlist. Its context also still held the estimated wire loads that the drawn block had dropped, so it no longer applied.

Moving the same swap into the drawn driver row did not work either. The script's own spacing check refused it, because g3 and g4 share one row of segmented tracks in the driver channel and the swapped segments overlap.

The fault is now swapped_tap_switches. The switches of codes 3 and 4 reach each other's taps, in the schematic and in layout/pbs_gainnet.py alike, and the fault builds the layout again. Each tap has its own track, so the layout draws and LVS matches. On a copy of the tree the gain bench at tt read 6.03 dB at codes 3 and 4 against the 0.5 dB of row a) (`signoff sim`, 2026-12-23 16:53 UTC, whole channel extracted).
