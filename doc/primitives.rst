=========================
Tafloc primitives
=========================

1 Design
========

The primitives carry the matching-critical devices of the thermal sensor.
Each one is a generator with parameters, drawn from the SG13_dev PCells of
the kit inside KLayout and netlisted through Hdl21 from the same entry of
tafloc/sizing.py. Every guard ring and dummy that a primitive promises is
drawn as a subcell named CELL_PART and placed directly in the top cell, so
that the named-part check can find it in the GDS.

Release 1 contains the guard rings and the guard-ringed current mirror,
with five variants of the mirror generator that are signed off beside it.
The differential pair, the resistor pair and the capacitor array are not
drawn yet and stand on signoff/pending.

2 Guard rings
=============

2.1 Generator
-------------

A guard ring is a closed ring of tap diffusion with a contact row and
Metal1 on each side. The ptap ring carries pSD over its diffusion. The ntap
ring carries an NWell that fills its whole inside, so that PMOS devices
within it share one well without notches in the generated nBuLay. The
generator parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 60 20

   * - Parameter
     - Meaning
     - Signed-off value
   * - kind
     - ptap or ntap
     - both
   * - inner
     - box kept free inside the ring
     - device box plus clearance
   * - width
     - ring width, at least the kit's tap minimum of 0.78 um
     - 1.0 um

The ring is kept 0.70 um from the shapes inside, which is the NWell
enclosure of P+ Activ, the Activ space and the Metal1 space added. It is
1.0 um wide, because an ntap narrower than 1 um fails NBL.a.

2.2 Signed-off cell guard_rings
-------------------------------

The cell contains one lv NMOS in a ptap ring and one lv PMOS in an ntap
ring. The NWell of the PMOS ring is kept 3.2 um (NBL.c) from the ptap
ring. Each source is tied to its ring. The ports are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Port
     - Device
     - Function
   * - DN
     - mn
     - NMOS drain
   * - GN
     - mn
     - NMOS gate
   * - DP
     - mp
     - PMOS drain
   * - GP
     - mp
     - PMOS gate
   * - VDD
     - mp, ntap ring
     - PMOS source and well
   * - VSS
     - mn, ptap ring
     - NMOS source and substrate

The device sizes are W = 1 um, L = 0.13 um for mn and W = 2 um,
L = 0.13 um for mp. The cell has no bench. Its bounding box is 97.0 um2.

3 Current mirror
================

3.1 Generator
-------------

The mirror is drawn in one or two rows of units. A plain unit is two
fingers that share their sources, with the drain in the middle, so the two
devices can be interleaved in a mirror-symmetric order (ABBA for 1:1 with
four fingers, BAB for 1:2 with two). A device with an odd number of units
has one in the centre, so at most one of the two counts may be odd. With
two rows the upper row takes the first half of that order and the lower
row the second half, so every device has its centroid in the middle of
the array in both directions (AB over BA). Two rows need an even number of
units.

With the cascode parameter set to a gate length, every mirror finger gets
two cascode fingers of that length in series with its drain, and all gates
are joined (a self-cascode). A cascoded unit is one mirror finger and its
two cascode fingers, with the node X between them. Facing units share
either their rail strip or X, so units that share X must belong to one
device, and the generator refuses an order in which they do not.

One single-finger dummy at each end of every row has its gate and outer
strip on the rail. It is as long as its neighbour, which is the mirror
finger in a plain mirror and a cascode finger in a cascoded one. The dummy
of a plain mirror shares a rail strip and is dropped from LVS as a shorted
device. The dummy of a cascoded mirror shares the node X, so the netlist
carries it as an off device from X to the rail.

The gates of each row are joined by a poly strap above the row and the
sources by a Metal1 bus below it. The drains and the nodes X run on Metal2
tracks across the row, IN on the top track, so that the diode connection
to the gate strap crosses no other track. Two rows are joined on Metal3,
one column per net. The parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Parameter
     - Meaning
     - Signed-off value
   * - flavour
     - lv_nmos, lv_pmos, hv_nmos or hv_pmos
     - lv_pmos
   * - w
     - finger width, at least 1.25 um for two drain tracks, or 2.0 um for
       the four tracks of a cascoded mirror
     - 4 um
   * - l
     - gate length of the mirror fingers, within the PCell's 10 um maximum
     - 10 um
   * - fingers
     - mirror fingers of the input device, even for a plain mirror
     - 2
   * - ratio
     - output over input fingers, a whole number
     - 1
   * - rows
     - 1 or 2
     - 2
   * - cascode
     - gate length of the cascode fingers, 0 for a plain mirror
     - 1 um
   * - dummies
     - one end dummy per side of every row, or none
     - 1
   * - ring
     - ptap for NMOS, ntap for PMOS
     - ntap, 1.0 um wide

The ports are IN (input drain and all gates), OUT (output drain) and the
rail, which is VDD for a PMOS mirror and VSS for an NMOS mirror and also
carries the guard ring.

3.2 Signed-off cell current_mirror
----------------------------------

The signed-off cell is the 1:1 PMOS mirror of the charge pump at 1 uA. The
mirror bench (benches/mirror.sp) feeds 1 uA into IN and holds OUT at
0.8 V, which is the source voltage of the pump's cascode device when V_INT
is near 0.6 V.

The release 1 mirror was a plain ABBA row with four fingers of 2 um by
10 um per device. It met mirror_ratio with a worst edge of -1.59 % at
slow_cold, of which about -0.4 % was systematic. The diode sat at 0.64 V
while OUT was held at 0.8 V, so the output device saw 0.16 V less
source-drain voltage than the input device. Its row was 106 um by 7 um.

The cell is now self-cascoded. Each device has two mirror fingers of 4 um
by 10 um (80 um2 of gate, as before) and four cascode fingers of 4 um by
1 um, so the cascode is 20 times wider for its length than the mirror
device. The cascode fingers saturate and hold the drain X of each mirror
device at nearly the same voltage whatever OUT does, so the systematic
error is removed where it arises. The mirror devices work in the linear
region, where their threshold mismatch weighs less in the output current
than in the saturated devices of a plain mirror. A
longer composite gate was the other candidate. It lowers the random error
but doubles the gate area for the same width, which the 500 um2 footprint
does not allow, and it leaves the two drains at different voltages. The
choice was made on schematic Monte Carlo probes that are not kept in the
repository, and only the sign-off figures below are quoted.

The two-row arrangement is 33.84 um by 14.22 um (481.2 um2, aspect ratio
2.38). One row would be 60.12 um by 8.90 um (535.1 um2), as
tests/cases/mirror_boxes.py prints. The generator draws the arrangement
that sizing names, and a test draws both and checks that the signed-off
one is the smaller.

3.3 Matching
------------

The table below gives mirror.ratio_error_pct, Iout/Iin - 1, from
``signoff run signoff/primitives.toml`` (signoff 1.6c, extracted netlist,
40 samples at each corner with fixed seeds). The mean and the 3 sigma
spread are taken from the mean plus and minus 3 sigma that signoff
reports for each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 15 15 15 15

   * - Corner
     - MOS, passives, temperature
     - Mean
     - 3 sigma
     - Edges
     - Limit
   * - tt
     - tt, typ, 27 C
     - -0.06 %
     - 0.78 %
     - -0.84 %, 0.72 %
     - within 2 %
   * - slow_cold
     - ss, wcs, -40 C
     - -0.10 %
     - 0.89 %
     - -0.99 %, 0.79 %
     - within 2 %
   * - fast_hot
     - ff, bcs, 85 C
     - -0.05 %
     - 0.71 %
     - -0.77 %, 0.66 %
     - within 2 %

The configuration also holds the row mirror_ratio_margin, the same figure
within 1.4 %, so that a sigma 20 % higher on other seeds (the sampling
error of a 40-sample sigma is about 11 %) would still meet the 2 % limit.
The 40 fixed seeds happen to give a low sigma. With 300 samples
(``signoff sim signoff/primitives.toml mirror --corner CORNER --samples
300`` on the extracted netlist) the edges are given below, and they are
the figures to design with.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Mean
     - 3 sigma
     - Edges
   * - tt
     - -0.05 %
     - 1.00 %
     - -1.05 %, 0.95 %
   * - slow_cold
     - -0.08 %
     - 1.15 %
     - -1.23 %, 1.06 %
   * - fast_hot
     - -0.03 %
     - 0.91 %
     - -0.95 %, 0.88 %

The rows mirror_area, mirror_width and mirror_height and the goal
mirror_aspect keep the bounding box within 500 um2 and 1:4. The extracted
wiring capacitance is 49.7 fF.

The bench also sweeps OUT upward from 0.8 V and prints the voltage at
which the ratio has dropped 0.5 % from its value at 0.8 V, as the stretch
row mirror_compliance (at least 0.9 V). In the sign-off run it is 0.980 V
at tt, 1.008 V at slow_cold and 0.956 V at fast_hot, so the pump's cascode
may hold OUT up to about 0.95 V.

3.4 Variants
------------

The variants below are cells of signoff/primitives.toml and get DRC, LVS
and extraction in every sign-off run. Their entries are in the VARIANTS
table of tafloc/sizing.py. They have no bench.

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 8 8 8 8 14

   * - Cell
     - Flavour
     - w, l (um)
     - Fingers
     - Ratio
     - Rows
     - Cascode (um)
     - Dummies
   * - mirror_nmos_ratio_two
     - lv_nmos
     - 1.5, 1
     - 2
     - 2
     - 1
     - none
     - yes
   * - mirror_hv_nmos_unity
     - hv_nmos
     - 2, 1
     - 4
     - 1
     - 1
     - none
     - yes
   * - mirror_pmos_no_dummies
     - lv_pmos
     - 1.25, 0.5
     - 4
     - 1
     - 1
     - none
     - no
   * - mirror_pmos_two_rows
     - lv_pmos
     - 2, 2
     - 4
     - 2
     - 2
     - none
     - yes
   * - mirror_nmos_cascode_one_row
     - lv_nmos
     - 3, 4
     - 2
     - 1
     - 1
     - 0.5
     - yes

4 Named-part check
==================

The check reads a cell's GDS and fails, naming the part, when a guard ring
or dummy promised by the cell's entry in tafloc/sizing.py is missing, is
placed below the top cell only, or is empty. It runs as
``make check-parts`` on every drawn cell and variant. Two planted faults
in signoff/primitives.toml make the mirror generator leave out its guard
ring and its right dummies, and the check must fail on each with the name
of the missing part of current_mirror.
