* sensing_resistor   rsil against rppd as the PPF sensing resistor

.param w       = 0.5u
.param lsil    = 5940u
.param lppd    = 157.3u
.param fcap    = 1k
.param drive   = 1.2
.param tconv   = 1m
.param samples = 200

* Effective widths of the two cards. Each subckt widens w before the model
* adds its own xw, so rsil is simulated 0.02 um and rppd 0.012 um wider.
.param wsil    = {w + 0.02u}
.param wppd    = {w + 0.012u}

.csparam width    = {w}
.csparam lsil     = {lsil}
.csparam lppd     = {lppd}
.csparam lsilhalf = {lsil/2}
.csparam lppdhalf = {lppd/2}
.csparam wsil     = {wsil}
.csparam wppd     = {wppd}
.csparam fcap     = {fcap}
.csparam drive    = {drive}
.csparam tconv    = {tconv}
.csparam samples  = {samples}

.lib cornerRES.lib res_typ

* full and half length at 1 V
vsil     sil     0 1
xsil     sil     0 0 rsil w={w} l={lsil}
vsilhalf silhalf 0 1
xsilhalf silhalf 0 0 rsil w={w} l={lsil/2}
vppd     ppd     0 1
xppd     ppd     0 0 rppd w={w} l={lppd}
vppdhalf ppdhalf 0 1
xppdhalf ppdhalf 0 0 rppd w={w} l={lppd/2}

* both ends on one AC source, bulk grounded
vcsil    csil    0 dc 0 ac 1
xcsil    csil csil 0 rsil w={w} l={lsil}
vcppd    cppd    0 dc 0 ac 1
xcppd    cppd cppd 0 rppd w={w} l={lppd}

.control
set num_threads=1
setseed 7

let rsil_length_um = lsil*1e6
let rppd_length_um = lppd*1e6
print rsil_length_um rppd_length_um

* ----------------------------------------------------------------------------
* Bulk capacitance
* ----------------------------------------------------------------------------
ac lin 1 $&fcap $&fcap
let rsil_cbulk_ff = -imag(i(vcsil))/(2*pi*fcap)*1e15
let rppd_cbulk_ff = -imag(i(vcppd))/(2*pi*fcap)*1e15
print rsil_cbulk_ff rppd_cbulk_ff

* ----------------------------------------------------------------------------
* Resistance against temperature
* ----------------------------------------------------------------------------
* The sweep runs in 1 C steps, so -40, 27 and 85 C are the points 0, 67 and
* 125. deriv fits a parabola, which is exact for the quadratic TC of r3_cmc.
dc temp -40 85 1
let boltzmann = 1.380649e-23

foreach kind sil ppd
  let r = -1/i(v{$kind})
  let rhalf = -1/i(v{$kind}half)
  let alpha = deriv(r)/r

  let r{$kind}_rm40_ohm = r[0]
  let r{$kind}_r27_ohm = r[67]
  let r{$kind}_r85_ohm = r[125]

  * R = R27 (1 + TC1 dT + TC2 dT^2) through the three points
  let cold = r[0]/r[67] - 1
  let hot = r[125]/r[67] - 1
  let r{$kind}_tc2_ppm2 = 1e6*(cold/(-67) - hot/58)/(-67 - 58)
  let r{$kind}_tc1_ppm = 1e6*cold/(-67) + 67*r{$kind}_tc2_ppm2
  let r{$kind}_alpha_m40_ppm = 1e6*alpha[0]
  let r{$kind}_alpha_85_ppm = 1e6*alpha[125]

  * both heads are in each length, so twice the half length less the full
  * length leaves the two heads
  let r{$kind}_head_ohm = (2*rhalf[67] - r[67])/2
  let r{$kind}_cbulk_ff_per_kohm = ac1.r{$kind}_cbulk_ff/(r[67]*1e-3)

  * eq. (13) at 27 C
  let r{$kind}_eq13_mk = 1e3*2/(1e-6*r{$kind}_tc1_ppm*drive)*sqrt(boltzmann*300.15*r[67]/tconv)

  print r{$kind}_r27_ohm r{$kind}_rm40_ohm r{$kind}_r85_ohm
  print r{$kind}_tc1_ppm r{$kind}_tc2_ppm2 r{$kind}_alpha_m40_ppm r{$kind}_alpha_85_ppm
  print r{$kind}_head_ohm r{$kind}_cbulk_ff_per_kohm r{$kind}_eq13_mk
end

* ----------------------------------------------------------------------------
* Sheet resistance at the corners
* ----------------------------------------------------------------------------
* circbyline lowercases its lines and cornerRES.lib then cannot be found,
* so every corner is written to corner.cir in the run folder and sourced.
foreach corner typ bcs wcs
  echo "* sensing_resistor corner res_$corner" > corner.cir
  echo ".lib cornerRES.lib res_$corner" >> corner.cir
  echo "vsil     sil     0 1" >> corner.cir
  echo "xsil     sil     0 0 rsil w=$&width l=$&lsil" >> corner.cir
  echo "vsilhalf silhalf 0 1" >> corner.cir
  echo "xsilhalf silhalf 0 0 rsil w=$&width l=$&lsilhalf" >> corner.cir
  echo "vppd     ppd     0 1" >> corner.cir
  echo "xppd     ppd     0 0 rppd w=$&width l=$&lppd" >> corner.cir
  echo "vppdhalf ppdhalf 0 1" >> corner.cir
  echo "xppdhalf ppdhalf 0 0 rppd w=$&width l=$&lppdhalf" >> corner.cir
  echo ".end" >> corner.cir
  source corner.cir
  op

  * the heads cancel in the difference of the two lengths
  let rsil_rsh_{$corner}_ohm_sq = 2*(1/i(vsilhalf) - 1/i(vsil))*wsil/lsil
  let rppd_rsh_{$corner}_ohm_sq = 2*(1/i(vppdhalf) - 1/i(vppd))*wppd/lppd
  print rsil_rsh_{$corner}_ohm_sq rppd_rsh_{$corner}_ohm_sq
end

* ----------------------------------------------------------------------------
* Mismatch of a pair
* ----------------------------------------------------------------------------
* Every source of mismatch.cir parses the card again and draws new gauss()
* values from the seed above. The ratio error is summed in variables,
* because each op starts a new plot.
foreach kind sil ppd
  let length = l{$kind}
  echo "* sensing_resistor mismatch r$kind" > mismatch.cir
  echo ".lib cornerRES.lib res_typ_mismatch" >> mismatch.cir
  echo "va a 0 1" >> mismatch.cir
  echo "xa a 0 0 r$kind w=$&width l=$&length" >> mismatch.cir
  echo "vb b 0 1" >> mismatch.cir
  echo "xb b 0 0 r$kind w=$&width l=$&length" >> mismatch.cir
  echo ".end" >> mismatch.cir

  set total = 0
  set squares = 0
  repeat $&samples
    source mismatch.cir
    op
    let ratio = 1e6*(i(vb)/i(va) - 1)
    let total = $total + ratio
    let squares = $squares + ratio^2
    set total = "$&total"
    set squares = "$&squares"
  end

  let mean = $total/samples
  let r{$kind}_mismatch_pct = 1e-4*sqrt(($squares - samples*mean^2)/(samples - 1))
  print r{$kind}_mismatch_pct
end
.endc
.end
