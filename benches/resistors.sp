* resistors   ratio, value and bulk capacitance of the sensing resistor pair
*
* mismatch_pct is R(A)/R(B) - 1 in percent. The AC sources drive both ends
* of one resistor together, so that only its bulk capacitance draws current,
* into WA or WB for the part over the well and into VSS for the rest.

.param vr    = 0.1

* values, and A's bulk
via  ia  0 dc {vr} ac 1
voa  oa  0 dc 0    ac 1
vib  ib  0 dc {vr}
vob  ob  0 dc 0
vwa  wa  0 dc 0
vwb  wb  0 dc 0
vsa  sa  0 dc 0
xdut ia oa ib ob wa wb sa resistor_pair

* B's bulk, on a second copy
via2 ia2 0 dc 0
voa2 oa2 0 dc 0
vib2 ib2 0 dc 0 ac 1
vob2 ob2 0 dc 0 ac 1
vwa2 wa2 0 dc 0
vwb2 wb2 0 dc 0
vsb  sb  0 dc 0
xref ia2 oa2 ib2 ob2 wa2 wb2 sb resistor_pair

.control
set num_threads=1

op
let ra = (v(ia) - v(oa)) / -i(via)
let rb = (v(ib) - v(ob)) / -i(vib)
let ra_kohm = ra / 1k
let rb_kohm = rb / 1k
let mismatch_pct = 100 * (ra / rb - 1)
print ra_kohm rb_kohm mismatch_pct

* Capacitance flows into the bulk sources, so their imaginary current is
* positive. 1e15 / omega gives fF. With the bodies tied back, part of it
* returns through the other resistor's terminals.
ac lin 1 10k 10k
let scale = 1e15 / (2 * pi * 10k)
let ca_ff = -imag(i(via) + i(voa)) * scale
let cb_ff = -imag(i(vib2) + i(vob2)) * scale
let ca_well_ff = imag(i(vwa)) * scale
let cb_well_ff = imag(i(vwb2)) * scale
let cab_ff = imag(i(vib) + i(vob)) * scale
let cba_ff = imag(i(via2) + i(voa2)) * scale
print ca_ff cb_ff ca_well_ff cb_well_ff cab_ff cba_ff
.endc
.end
