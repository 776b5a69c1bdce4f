* capacitors   ratio, values and bottom-plate capacitance of the capacitor array
*
* mismatch_pct is C(A)/C(B) - 1 in percent. Every analysis drives one net
* and holds the others at AC ground, so the current into a held source is
* the capacitance between the two nets. All figures come from the one
* instance, because a second instance would draw its own mismatch sample.

vta  ta  0 dc 0 ac 1
vba  ba  0 dc 0 ac 0
vtb  tb  0 dc 0 ac 0
vbb  bb  0 dc 0 ac 0
vvss vss 0 dc 0 ac 0
xdut ta ba tb bb vss capacitor_array

.control
set num_threads=1

* fF from the imaginary current at 10 kHz
let scale = 1e15 / (2 * pi * 10k)

* A, top plate driven
ac lin 1 10k 10k
let ca_ff = imag(i(vba)) * scale
print ca_ff
set first = $curplot

* B, top plate driven
alter @vta[acmag] = 0
alter @vtb[acmag] = 1
ac lin 1 10k 10k
let cb_ff = imag(i(vbb)) * scale
print cb_ff
let mismatch_pct = 100 * ({$first}.ca_ff / cb_ff - 1)
print mismatch_pct

* A, bottom plate driven
alter @vtb[acmag] = 0
alter @vba[acmag] = 1
ac lin 1 10k 10k
let ca_bottom_ff = imag(i(vtb) + i(vbb) + i(vvss)) * scale
print ca_bottom_ff

* B, bottom plate driven
alter @vba[acmag] = 0
alter @vbb[acmag] = 1
ac lin 1 10k 10k
let cb_bottom_ff = imag(i(vta) + i(vba) + i(vvss)) * scale
print cb_bottom_ff
.endc
.end
