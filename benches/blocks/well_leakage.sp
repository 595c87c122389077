follower pocket leakage against the follower bias current, slow mode
.include $ROOT/circuits/pbs_replica.spice
.include $ROOT/circuits/pbs_pseudores.spice

* One isolated p-well pocket as drawn (the deep n-well less its n-well ring) is
* 51.66 um2 with 30.44 um of edge, in every pair of pbs_pseudores and in
* pbs_replica.
.param pocket_area=51.66 pocket_perim=30.44

vdd vdd 0 {vdd}
vss vss 0 0
iib ib 0 10u

* both stacks at rest, ends at vdd/2, slow mode
vap ap 0 {vdd/2}
vbp bp 0 {vdd/2}
van an 0 {vdd/2}
vbn bn 0 {vdd/2}

xrep vdd vss ib 0 0 0 0 vbias vbias vbp pbs_replica
xres vdd vss ap bp an bn vbias vbp pbs_pseudores

* POCKET JUNCTION
* The combined library's subcircuit of this junction reads exactly zero once
* its anode is above ground, so it is biased here across the whole supply.
* Its reverse current has saturated well before that, so this is the leakage
* of a pocket at its gate node's voltage, or a little more (9.5 pA against
* 10.4 pA at ff_hot with the kit's model card at 0.9 V). pocket_junctions.py
* places that card as `d` elements on every pocket.
vpocket pocket 0 0
xjunction pocket vdd sky130_fd_pr__model__parasitic__diode_pw2dn area={pocket_area} perim={pocket_perim}

.control
set num_threads=1
save all @m.xres.xps1.msky130_fd_pr__nfet_01v8[id] @m.xrep.xrs.msky130_fd_pr__nfet_01v8[id]
op
let leak = i(vpocket) * 1e12
let sink = @m.xres.xps1.msky130_fd_pr__nfet_01v8[id] * 1e12
let replica_sink = @m.xrep.xrs.msky130_fd_pr__nfet_01v8[id] * 1e12
let ratio = leak / sink
echo "pocket_leak_pa = $&leak"
echo "follower_sink_pa = $&sink"
echo "replica_sink_pa = $&replica_sink"
echo "leak_to_sink = $&ratio"
.endc
.end
