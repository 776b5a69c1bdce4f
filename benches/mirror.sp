* mirror   ratio error of the charge-pump current mirror
*
* The output is held at 0.8 V, the source voltage of the pump's cascode
* when V_INT sits near 0.6 V.

.param iref = 1u
.param vout = 0.8

* The control block sees a .param only as a vector made by .csparam.
.csparam iref = {iref}
.csparam out_start = {vout}
.csparam supply = {vdd}

vdd  vdd 0 {vdd}
iin  in  0 {iref}
vout out 0 {vout}
xdut in out vdd current_mirror

.control
set num_threads=1
op
let ratio_error_pct = 100 * (i(vout) / iref - 1)
print ratio_error_pct

* output compliance: OUT at which the ratio has dropped 0.5 % from its value above
dc vout $&out_start $&supply 0.002
let ratio_pct = 100 * (i(vout) / iref - 1)
let drop_pct = ratio_pct - ratio_pct[0]
meas dc compliance_v when drop_pct = -0.5 fall = 1
.endc
.end
