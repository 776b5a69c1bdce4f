* drive   drive chain, filter and Q-path replica from 1.08 to 1.32 V
*
* Three copies of the chain, the filter and the replica run in one transient,
* on 1.08 V, 1.32 V and the corner's supply, each from its own ideal P, PB and
* Q (Q a quarter period after P). A fourth filter on ideal sources gives RC
* in an AC run, and every copy is driven at eq. (5)'s lock period 4 RC
* ln(2 + sqrt 3). benches/drive_edges.py reads drive.data and prints the
* figures.

.param period = 300n
.param edge   = 50p
.param vlo    = 1.08
.param vhi    = 1.32

* supplies
vlo  vdd_lo  0 {vlo}
vhi  vdd_hi  0 {vhi}
vnom vdd_nom 0 {vdd}

* drive at 1.08 V
vp_lo  p_lo  0 pulse(0 {vlo} 0 {edge} {edge} {period/2-edge} {period})
vpb_lo pb_lo 0 pulse({vlo} 0 0 {edge} {edge} {period/2-edge} {period})
vq_lo  q_lo  0 pulse(0 {vlo} {period/4} {edge} {edge} {period/2-edge} {period})
xchain_lo   p_lo pb_lo dp_lo dn_lo vdd_lo 0 drive_chain
xfilter_lo  dp_lo dn_lo op_lo on_lo 0 polyphase_filter
xreplica_lo q_lo qd_lo vdd_lo 0 q_path_replica

* drive at 1.32 V
vp_hi  p_hi  0 pulse(0 {vhi} 0 {edge} {edge} {period/2-edge} {period})
vpb_hi pb_hi 0 pulse({vhi} 0 0 {edge} {edge} {period/2-edge} {period})
vq_hi  q_hi  0 pulse(0 {vhi} {period/4} {edge} {edge} {period/2-edge} {period})
xchain_hi   p_hi pb_hi dp_hi dn_hi vdd_hi 0 drive_chain
xfilter_hi  dp_hi dn_hi op_hi on_hi 0 polyphase_filter
xreplica_hi q_hi qd_hi vdd_hi 0 q_path_replica

* drive at the corner's supply, for the supply current
vp_nom  p_nom  0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vpb_nom pb_nom 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
vq_nom  q_nom  0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
xchain_nom   p_nom pb_nom dp_nom dn_nom vdd_nom 0 drive_chain
xfilter_nom  dp_nom dn_nom op_nom on_nom 0 polyphase_filter
xreplica_nom q_nom qd_nom vdd_nom 0 q_path_replica

* filter on ideal sources, for RC
vref_p rdp 0 dc {vdd/2} ac 0.5
vref_n rdn 0 dc {vdd/2} ac 0.5 180
xfilter_ref rdp rdn rop ron 0 polyphase_filter

.control
set num_threads=1

* RC from the -90 degree frequency of OP - ON
ac dec 50 100k 1g
let phase = cph(v(rop) - v(ron))
meas ac f90 when phase=-1.5707963268 fall=1
let rc = 1 / (2 * pi * f90)
let lock = 4 * ln(2 + sqrt(3)) * rc
print rc lock

* two periods to settle, then one measured from the rising edge of P
alterparam period = $&lock
reset

* reset restores the deck's options, so reltol is set after it. The
* default left several ps of error on each supply change.
option reltol=1e-5
let start = 2 * lock - 5n
let stop = 3 * lock + 5n
save v(p_lo) v(q_lo) v(dp_lo) v(op_lo) v(on_lo) v(qd_lo) v(p_hi) v(q_hi) v(dp_hi) v(op_hi) v(on_hi) v(qd_hi) v(p_nom) v(q_nom) v(dp_nom) v(op_nom) v(on_nom) v(qd_nom) i(vnom)
tran 0.2n $&stop $&start 0.2n
set wr_singlescale
set wr_vecnames
wrdata drive.data v(p_lo) v(q_lo) v(dp_lo) v(op_lo) v(on_lo) v(qd_lo) v(p_hi) v(q_hi) v(dp_hi) v(op_hi) v(on_hi) v(qd_hi) v(p_nom) v(q_nom) v(dp_nom) v(op_nom) v(on_nom) v(qd_nom) i(vnom)
.endc
.end
