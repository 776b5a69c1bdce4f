* pair   input offset of the zero-crossing detector's differential pair
*
* offset_mv is V(GA) - V(GB) at equal drain currents, so it reads positive
* when device A has the higher threshold. The bias is that of the detector.

.param vgate  = 0.9
.param itail  = 4u
.param vdrain = 0.7

* gates split the difference about vgate
* The difference source is swept in mV, so the measure reads out offset_mv
* without a scaled copy of the sweep.
vcm   cm   0 {vgate}
vdiff diff 0 0
ega   ga   cm diff 0  0.5m
egb   gb   cm diff 0 -0.5m

itail tail 0 {itail}
vda   da   0 {vdrain}
vdb   db   0 {vdrain}
xdut  ga gb da db tail 0 differential_pair

.control
set num_threads=1

* An offset beyond the +-50 mV sweep leaves idiff without a crossing, so the
* measure fails and no offset_mv is printed rather than a sweep end.
dc vdiff -50 50 0.25
let idiff = i(vda) - i(vdb)
meas dc offset_mv when idiff = 0
.endc
.end
