# Replica layout: end dummies counted as devices in LVS

## What happened

The first `signoff extract signoff/pbs_replica.toml pbs_replica` on the drawn replica did not match. The layout had 16 nfet_01v8, 53 pfet_01v8 and 2 pfet_01v8_lvt against 13, 48 and 1 in the schematic (parallel devices merged), and the ports vdd, vss and ib carried extra gate, body and source/drain connections.

## Cause

The mirror rows are multi-finger devices with a dummy finger at each end, and the replica pair device has a dummy second finger, as in the stack pair. Every dummy had both diffusion ends on one net, but its gate was joined to the live fingers' gate strap (vbm, nb1, ib, drn, or grep for the pair device). The comparison drops a dummy only when its drain, gate and source are all on one net, so these dummies stayed in as extra devices.

## Fix

The gate pad of each end finger is now tied on met1 to the outer strip of the same finger, and the gate strap joins only the live pads. Where a dummy closes the right end of a row device, the gate leaves through a via on the last live pad instead of beside the guard ring. The replica pair device keeps its generator settings and orientation, and its dummy finger has drain, gate and source on mid.

The next extraction matched (91 devices, 10 ports), and `signoff run signoff/pbs_replica.toml` passed with vbn of 0.424 V at tt, 0.687 V at ss_cold and 0.183 V at ff_hot on the extracted netlist.
