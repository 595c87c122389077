replica slow-mode bias vbn with the loop closed at the block pins

vdd vdd 0 {vdd}
vss vss 0 0
iib ib 0 10u

* slow mode, every exit step off, vbo tied to vbn as in the channel
xrep vdd vss ib vss vss vss vss vbn vbn vbp pbs_replica

.control
set num_threads=1
save vbn vbp
op
let vbn_v = v(vbn)
let vbp_v = v(vbp)
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
.endc
.end
