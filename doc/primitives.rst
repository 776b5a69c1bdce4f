=========================
Tafloc primitives
=========================

1 Design
========

The primitives carry the matching-critical devices of the thermal sensor.
Each one is a generator with parameters, drawn from the SG13_dev PCells of
the kit inside KLayout and netlisted through Hdl21 from the same entry of
tafloc/sizing.py. Every guard ring, dummy and well that a primitive
promises is drawn as a subcell named CELL_PART and placed directly in the top cell, so
that the named-part check can find it in the GDS.

Release 1 contains the guard rings, the guard-ringed current mirror, the
differential pair, the resistor pair and the capacitor array, with five
variants of the mirror generator, three of the pair generator, four of
the resistor pair generator and four of the capacitor array generator
that are signed off beside them. Section 8 shows how the generators are
called, Section 9 gives the figures of the release and Section 10 the
figures at the crossing corners.

The netlists in cells/ are written through Hdl21. The writer
tafloc.netlist.plain gives the same subcircuits from the standard library
alone (``make NETLIST=plain netlists``), and tests/test_plain.py compares
the two for every cell in Netgen with the kit's LVS setup.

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

The 40 fixed seeds of the configuration happen to give a low sigma. With
300 samples (``signoff sim signoff/primitives.toml mirror --corner CORNER
--samples 300`` on the extracted netlist, signoff 1.6c, made for the
issue Repairs after Primitives 2 and 3) the edges are given below, and
they are the figures to design with. The crossing corners ss_bcs_cold and
ff_wcs_hot are those of Section 10.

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
   * - ss_bcs_cold
     - -0.08 %
     - 1.15 %
     - -1.23 %, 1.06 %
   * - ff_wcs_hot
     - -0.22 %
     - 0.91 %
     - -1.13 %, 0.69 %

At slow_cold the 300-sample sigma is 0.382 %, 29 % above the 0.297 % of
the configuration's seeds. The configuration also holds the row
mirror_ratio_margin, the same figure within 1.4 %. Against the
300-sample mean of -0.08 % it is met by any 40-sample sigma up to
0.440 %, which is 15 % above the 300-sample sigma. The sampling error of
a 40-sample sigma is about 11 %, so roughly one draw of 40 samples in ten
would miss the row although the mirror meets the 2 % limit. Seven other
draws of 40 samples at slow_cold (``--samples 40 --seed 2`` to ``--seed
8``) gave sigmas of 0.319 % to 0.430 % and lower edges of -1.07 % to
-1.32 %, all within the row.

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

4 Differential pair
===================

4.1 Generator
-------------

The pair is drawn in one row of units. A unit is two fingers of one device
around its drain strip, so neighbouring units share a source strip, which
is the common source TAIL. The common-centroid pattern puts the units in a
mirror-symmetric order (ABBA with two units per device, ABABBABA with
four), so each device needs an even number of units. The interdigitated
pattern alternates them (ABAB) and takes any number.

The gates of A are joined by a poly strap above the row and those of B by
one below it. Each strap keeps the poly space from the end caps of the
other device's fingers. A rail bus lies beyond each strap, so that both
gates see the same wiring. Drains and TAIL run on three Metal2 tracks
across the row, and both drain tracks span the whole row for the same
reason.

The end dummies are as long as the active fingers. Their gates and every
strip but the innermost go to both rail buses, so a dummy is off. Its
innermost strip is TAIL, which makes one finger on each side an off device
from TAIL to the rail, and the netlist carries the two as the device xd.
Further dummy fingers have every terminal on the rail and are dropped from
LVS as shorted devices. The parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Parameter
     - Meaning
     - Signed-off value
   * - flavour
     - lv_nmos, lv_pmos, hv_nmos or hv_pmos
     - hv_nmos
   * - w
     - finger width, at least 1.5 um for the three tracks
     - 6.5 um
   * - l
     - gate length
     - 3 um
   * - fingers
     - fingers per device, even, and a multiple of four for the
       common-centroid pattern
     - 4
   * - pattern
     - common_centroid or interdigitated
     - common_centroid
   * - dummies
     - dummy fingers at each end, 0 or more
     - 1
   * - ring
     - ptap for NMOS, ntap for PMOS
     - ptap, 1.0 um wide

The ports are listed below. The rail is VSS for an NMOS pair and VDD for a
PMOS pair. It carries the guard ring and the bulk of both devices.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Function
   * - GA, GB
     - gates of devices A and B
   * - DA, DB
     - drains of devices A and B
   * - TAIL
     - common source
   * - VSS or VDD
     - bulk, guard ring and dummies

4.2 Signed-off cell differential_pair
-------------------------------------

The signed-off cell is the hv NMOS input pair of the zero-crossing
detector (*Tafloc architecture*, Section 5.4). Its gates are AC-coupled to
the filter outputs through a capacitive divider of about 0.5 and
equalised to about 0.9 V once every drive period, so the pair works with
both gates near 0.9 V. The pair bench (benches/pair.sp) holds the gates
at 0.9 V, the drains at 0.7 V and sinks 4 uA from TAIL. The tail current
and the drain voltage are assumptions of the bench, to be replaced by the
values of the detector study.

The locked row zc_offset allows the detector 15 mV (3 sigma) at its
input. The divider doubles an offset of the gates at the input, so the
pair is sized for 5 mV at its gates, which leaves 5 mV of the input for
the lv gain stage and the latch. The own row pair_offset_detector holds
that figure. The 3.5 mV that the pair reaches at its gates (Section 4.3)
is 7 mV at the input. At 0.2 C/V per mV (*Tafloc architecture*, Section
5.4) that is 1.4 C/V, more than the 1 C/V of supply_sensitivity_mc.
Holding that row with the pair alone would take at least twice the gate
area, whose capacitance the filter would then carry through the coupling
capacitors. The pair is therefore sized for zc_offset, and the
cancellation that the detector study chooses must cover
supply_sensitivity_mc.

Each device has four fingers of 6.5 um by 3 um (78 um2 of gate) in one
ABBA row. With the kit's threshold mismatch of 7 mV um for sg13_hv_nmos
(sg13g2_hv_nmos_delvto_mm), the hand value of the 3 sigma offset is
3 x sqrt(2) x 7 mV um / sqrt(78 um2) = 3.36 mV. tests/test_pair_bench.py
requires the 3 sigma of 200 schematic samples at tt to lie within 25 % of
this value, and it plants an offset of +3 and -3 mV on the gate of A,
which the bench must return with its sign within 0.03 mV.

The cell is 38.40 um by 12.78 um (490.75 um2), within the own row
pair_area of 500 um2, a third of the floorplan line for the detector's
couplers, pair, latch and switches.

4.3 Offset
----------

The table below gives pair.offset_mv, V(GA) - V(GB) at equal drain
currents, from ``signoff run signoff/primitives.toml`` (signoff 1.6c,
extracted netlist, 40 samples at each corner with fixed seeds). The mean
and the 3 sigma spread are taken from the mean plus and minus 3 sigma
that signoff reports for each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 25 25

   * - Corner
     - Mean
     - 3 sigma
     - Edges
     - Limits
   * - tt
     - 0.06 mV
     - 3.31 mV
     - -3.25 mV, 3.36 mV
     - within 10 mV, own row 5 mV
   * - slow_cold
     - 0.06 mV
     - 3.30 mV
     - -3.25 mV, 3.36 mV
     - within 10 mV, own row 5 mV
   * - fast_hot
     - 0.06 mV
     - 3.31 mV
     - -3.25 mV, 3.36 mV
     - within 10 mV, own row 5 mV

The offset hardly changes with the corner, because threshold mismatch
dominates it and the seeds are the same at each corner. With 300 samples
(``signoff sim signoff/primitives.toml pair --corner CORNER --samples
300`` on the extracted netlist) the edges are given below, and they are
the figures to design with. Their 3 sigma is 1.04 times the hand value.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Mean
     - 3 sigma
     - Edges
   * - tt
     - -0.11 mV
     - 3.51 mV
     - -3.62 mV, 3.41 mV
   * - slow_cold
     - -0.11 mV
     - 3.51 mV
     - -3.62 mV, 3.41 mV
   * - fast_hot
     - -0.11 mV
     - 3.51 mV
     - -3.62 mV, 3.41 mV

The 300-sample edges leave 28 % of the own row's 5 mV, so other seeds are
not expected to fail it.

4.4 Variants
------------

The variants below are cells of signoff/primitives.toml, drawn and
signed off like those of the mirror. They have no bench.

.. list-table::
   :header-rows: 1
   :widths: 32 14 12 10 18 14

   * - Cell
     - Flavour
     - w, l (um)
     - Fingers
     - Pattern
     - Dummies
   * - pair_lv_nmos_interdigitated
     - lv_nmos
     - 2, 0.5
     - 4
     - interdigitated
     - 1
   * - pair_hv_pmos_two_dummies
     - hv_pmos
     - 3, 1
     - 8
     - common_centroid
     - 2
   * - pair_lv_pmos_no_dummies
     - lv_pmos
     - 1.5, 0.5
     - 2
     - interdigitated
     - none

5 Resistor pair
===============

5.1 Generator
-------------

The pair holds two resistors A and B of equal segments, each a straight
rsil or rppd PCell of the kit. Two neighbouring segments of one resistor,
joined at one end by Metal1, form a unit, and the units of A and B are
placed in one row in one of three orders: alternating (interdigitated,
AABB by segment), in pairs (grouped, AABB by unit) or mirror-symmetric
(common_centroid, ABABBABA by unit with four units each). A runs through
its units from left to right and B from right to left, so the
interdigitated pair is the same after a rotation by 180 degrees with A and
B exchanged. A has its open ends at the top and its bends at the bottom,
and B the reverse. The open ends of one resistor are
joined from unit to unit by Metal2, which passes over the bends of the
other resistor.

The last units of each resistor, counted from its input, lie over n-wells
that are tied to WA for A and WB for B. The wells of A are therefore at the
right of the row and those of B at the left. The well fraction is rounded
to whole units. A well covers its unit with 0.09 um to spare, half the poly
space, so that the neighbouring segments stay outside it, and it is tapped
beyond the bends, where a Metal1 bus joins the taps. The taps under an
rppd keep pSD.d from the pSD over its heads. A unit over a well is placed
at least 1.8 um (NW.b1) from the nearest well of the other resistor, also
across units between them that have no well, which widens the row where
the wells of both resistors meet. A segment pushed away from its
neighbour in this way keeps the widest space rule of the PCell's blocking
layers (EXTBlock, SalBlock and pSD) from it. Neighbouring wells of one
resistor are merged. A well may not reach 2.99 um in width. The kit's rule
deck generates nBuLay under any part of an n-well that survives an
undersize of 1.495 um, outside the resistor marker, and the resistor
models know of no buried layer. A probe of the generator with wider unit
wells (3.00 um and 8.16 um) passed DRC, with nBuLay between the segments,
and is not signed off.

The grouped order is the order of the signed-off cell. It was chosen by
the filter study (*Poly-phase filter*, Sections 5.3 to 5.5), because the
capacitance between the bodies of A and B lengthens every period of the
filter and the grouped order halves it at no cost in area or current. The
table below compares the orders for n units per resistor, where the unit
pitch p is 2 w + 2 Gat.b (1.36 um at w = 0.5 um).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Order
     - Faces between A and B
     - Centroids of A and B apart
     - Widest merged well
   * - interdigitated
     - 2n - 1 (67 at n = 34)
     - p
     - one unit, 1.36 um at w = 0.5 um
   * - grouped
     - n - 1 (33 at n = 34)
     - 2p
     - two units, 2.72 um at w = 0.5 um
   * - common_centroid
     - 2n - 2 (66 at n = 34)
     - none
     - two units

The grouped order needs an even number of units per resistor, so the
segments must be a multiple of four, and the generator and both netlist
writers refuse other counts. From two well units per resistor on, a
well covers both units of a pair, so the segment width may not exceed
0.565 um (a well of 3.00 um at 0.57 um). Because the centroids lie two unit
pitches apart instead of one, a linear gradient of sheet resistance along
the row gives twice the ratio error of the interdigitated order. The
matching bench of Section 5.4 draws every segment's mismatch at random and
does not model a gradient, so its figure is the same in both orders.

Dummy segments at both ends of the row have both heads tied to the ptap
guard ring, and their bulk is the substrate. They are shorted devices,
which the sign-off LVS drops, so the netlist leaves them out. The netlist
carries each segment as one rsil or rppd with its bulk terminal on the net
under it (WA, WB or VSS), as the kit's Magic extraction gives it, and with
b = 0 as the kit's symbols write it. The parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Parameter
     - Meaning
     - Signed-off value
   * - resistor
     - rsil or rppd
     - rsil
   * - w
     - segment width, within the kit's limits, and narrow enough that a
       well stays under 2.99 um
     - 0.5 um
   * - l
     - segment length (the PCell's l, the length of the resistor marker)
     - 91.5 um
   * - segments
     - segments per resistor, even, and a multiple of four for the
       grouped and common-centroid patterns
     - 68
   * - pattern
     - interdigitated, grouped or common_centroid
     - grouped
   * - dummies
     - dummy segments at each end, 0 or more
     - 1
   * - well_fraction
     - fraction of each resistor over its well, from the output end, 0 to 1
     - 0.3, drawn as 10 of 34 units (29.4 %)
   * - ring
     - ptap only
     - ptap, 1.0 um wide

The ports are listed below. WA and WB exist only when the well fraction
gives at least one unit.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Function
   * - IA, OA
     - input and output end of resistor A, on Metal2 at the top
   * - IB, OB
     - input and output end of resistor B, on Metal2 at the bottom
   * - WA
     - n-well under the output end of A, on the Metal1 bus at the bottom
       right
   * - WB
     - n-well under the output end of B, on the Metal1 bus at the top left
   * - VSS
     - substrate, guard ring and dummies

5.2 Signed-off cell resistor_pair
---------------------------------

The signed-off cell holds the sensing resistors of the poly-phase filter
(*Tafloc architecture*, Section 5.2). Each resistor is 68 segments of
0.5 um by 91.5 um, 84.98 kOhm at 27 C typical. The model gives a segment
7 Ohm/sq over an effective width of 0.52 um and 9 Ohm for each head, so
the bodies are 6222 um long per resistor, 9 % more than the 5700 um of the
plan, because the filter raised R0 to 85 kOhm to stay within the supply
current line (*Poly-phase filter*, Section 5.9). The 136 heads of a
resistor carry 1.2 kOhm of it, so a single straight rsil would need about
6310 um. The choice of rsil over rppd is given
in *Sensing resistor*. The well under the last 10 units of each resistor is tied to
the anti-phase drive node by the filter, so that the resistor's own
capacitance adds to C instead of loading the output. The bootstrapped
fraction is a parameter of the filter study.

The units are placed in the grouped order (Section 5.1), which leaves 33
faces between A and B instead of the 67 of the interdigitated order. The
wells under the last 10 units of each resistor are five merged wells of
two units each, 2.72 um wide. The order does not change the cell's size.

The cell is 97.36 um by 96.94 um (9438.1 um2). The own row
resistor_pair_area holds the floorplan line of the two resistors with
dummies and wells (8500 um2). The cell misses it by 11.0 %, and the row
stands on signoff/pending as out of reach. The segment bodies alone take
8462 um2 at the 0.68 um pitch, which the kit's least rsil width and poly
space fix. Three attempts are recorded in the row's out_of_reach files
(doc/attempts), all at R0 = 80 kOhm: the cell of 86 um segments
(8902.6 um2), the same cell with the kit's narrowest ptap ring of 0.78 um
(8819.7 um2, the best), and foldings of 34 segments of 172 um
(8970.4 um2) and 136 segments of 43 um (9091.2 um2). The line holds only
for R0 below about 77 kOhm, and the filter study set R0 to 85 kOhm.

The sign-off LVS merges each resistor's segments in series and compares
the merged w and l to 1 %. With every segment of both resistors at
l = 92 um in the schematic, ``signoff run signoff/primitives.toml --only
lvs`` (signoff 1.6c) fails resistor_pair with "xa1 is rsil W=0.5 L=6256 in
the schematic and W=0.5 L=5848 in the layout". An earlier probe that
changed one segment's l by 3.75 %, which is 0.06 % of the merged resistor,
still matched. LVS never compares a resistor's bulk terminal. With the
bulk of resistor A's segments on WA moved to VSS in the schematic, each of
the six resistor cells still matches, each probe in a copy of the project
and a run of its own. The table below lists these probes, whose patches
are in tests/cases/lvs_probes. The bulk probe of resistor_pair was run
again on the grouped layout of 91.5 um segments and that of
resistors_rsil_grouped_half_well on its own layout (``signoff run -v
signoff/primitives.toml --only lvs --out DIR`` in a copy of the project,
2026-12-21). The l = 92 um probe was run on the interdigitated
resistor_pair of 86 um segments and has not been repeated, and the other
variants' layouts are unchanged.

.. list-table::
   :header-rows: 1
   :widths: 36 34 30

   * - Cell
     - Change of the schematic
     - LVS of signoff 1.6c
   * - resistor_pair (86 um segments)
     - l = 92 um on all 136 segments
     - fails (6256 um against 5848 um)
   * - resistor_pair
     - bulk of xa49 to xa68 on VSS
     - matches, 136 devices, 7 ports
   * - resistors_rppd_common_centroid
     - bulk of xa5 to xa8 on VSS
     - matches, 16 devices, 7 ports
   * - resistors_rsil_full_well
     - bulk of xa1 to xa8 on VSS
     - matches, 16 devices, 7 ports
   * - resistors_rsil_interdigitated_full_well
     - bulk of xa1 to xa4 on VSS
     - matches, 8 devices, 7 ports
   * - resistors_rsil_half_well_no_dummies
     - bulk of xa5 to xa8 on VSS
     - matches, 16 devices, 7 ports
   * - resistors_rsil_grouped_half_well
     - bulk of xa5 to xa8 on VSS
     - matches, 16 devices, 7 ports

``make check-resistors`` therefore reads Magic's netlist of every
resistor pair (``make magic``, build/magic) and compares each resistor's
segments in order from its input port, with w and l to half a grid step
and the bulk net exactly (tafloc/checks/resistors.py). It stands in for the bulk terminal and for
the segment order that series merging hides. The lvs_bulk rows of
signoff/pending keep the fault of the tool open.

5.3 Value and bulk capacitance
------------------------------

The bench benches/resistors.sp applies 0.1 V across each resistor and
prints its value, and from an AC run at 10 kHz with both ends of one
resistor driven together it prints the resistor's capacitance and the
parts of it that return through the well and through the other resistor.
The values below come from the stretch rows resistor_value_a and
resistor_value_b of ``signoff run -v signoff/primitives.toml -j 3``
(signoff 1.6c, tied-back netlist of the grouped cell of 91.5 um
segments, 2026-12-21). A and B agree to the last digit printed.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner (sheet resistance)
     - -40 C
     - 27 C
     - 85 C
   * - tt (7.00 Ohm/sq)
     - 67.45 kOhm
     - 84.98 kOhm
     - 100.35 kOhm
   * - slow_cold (7.98 Ohm/sq)
     - 76.75 kOhm
     - 96.71 kOhm
     - 114.19 kOhm
   * - fast_hot (6.02 Ohm/sq)
     - 58.14 kOhm
     - 73.26 kOhm
     - 86.50 kOhm

The ratios to 27 C at tt are 0.79364 at -40 C and 1.18081 at 85 C, which
are 1 + TC1 dT + TC2 dT2 with the kit's TC1 of 3100 ppm/K and TC2 of
0.3 ppm/K2.

Magic extracts every resistor body a second time as a floating net with
its own capacitance. The body's capacitance to its bulk is carried by the
model, but the capacitance between neighbouring bodies would load nothing
on these floating nets. The resistor pair and its variants are therefore
signed off on the netlist of the tie-back step (``make bodies``), in which
each segment is split into two halves whose middle node carries the
segment's body, and the capacitance between bodies and from a body to
other signal nets is kept (*Poly-phase filter*, Section 2). In it the
neighbouring 91.5 um bodies of resistor_pair carry 6.70 fF each, 1.87 %
below the hand value of the kit's Magic sidewall rule, and the 33 faces
between a segment of A and one of B add up to 221.2 fF (422.1 fF over the
67 faces of the interdigitated cell of 86 um segments). signoff's figure
resistor_pair.wiring_fF is 990.0 fF on that netlist.

The capacitances printed by the bench at every corner of the same run are
given below. They do not change with the corner.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Row (figure)
     - Value
     - Meaning
   * - resistor_bulk_a and _b (ca_ff, cb_ff)
     - 857.79 fF
     - one resistor, both ends driven, to every other net
   * - resistor_coupling_a and _b (cab_ff, cba_ff)
     - 229.52 fF
     - the part of it that returns through the other resistor's
       terminals
   * - resistor_well_a and _b (ca_well_ff, cb_well_ff)
     - 180.44 fF
     - the part of it that returns through the resistor's own well

The rest, 628.27 fF per resistor (7.39 fF/kOhm), returns through VSS and
the well. The coupling lies 3.8 % above the 221.2 fF of the faces, and
that excess was not broken down. The model's area and perimeter
capacitance of 90 aF/um2 and 25 aF/um at each terminal give 598.3 fF for
68 segments and 176.0 fF for the 20 over the well. The remaining 5 % is
the capacitance of heads, bends and jumpers in the extraction, and the
0.3 % that the split adds to the perimeter of each segment.
tests/test_resistor_bench.py holds the bench on the schematic to these
hand values (the value within 0.3 %, the temperature ratios within 0.1 %
and the capacitances within 5 %) and on the tied-back netlist to the
coupling of the faces between A and B (6.30 fF each for 86 um bodies and
in proportion to the length, -1 % to +5 %).

5.4 Matching
------------

The table below gives resistors.mismatch_pct, R(A)/R(B) - 1, from the
spec run of Section 5.3 on the tied-back netlist (40 samples at each
corner with fixed seeds). The mean and the 3 sigma spread are taken from
the mean plus and minus 3 sigma that signoff reports for each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 25 25

   * - Corner
     - Mean
     - 3 sigma
     - Edges
     - Limit
   * - tt
     - 0.005 %
     - 0.148 %
     - -0.144 %, 0.153 %
     - within 0.5 %
   * - slow_cold
     - 0.005 %
     - 0.149 %
     - -0.144 %, 0.153 %
     - within 0.5 %
   * - fast_hot
     - 0.005 %
     - 0.148 %
     - -0.144 %, 0.153 %
     - within 0.5 %

With 300 samples (``signoff sim signoff/primitives.toml resistors --corner
tt,slow_cold,fast_hot --samples 300 -j 8 --out DIR``, tied-back netlist of
the grouped cell of 91.5 um segments, 2026-12-21) the edges are given
below, and they are the figures to design with. Neither run
includes a gradient along the row, whose ratio error the grouped order
doubles (Section 5.1).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Mean
     - 3 sigma
     - Edges
   * - tt
     - 0.001 %
     - 0.131 %
     - -0.129 %, 0.132 %
   * - slow_cold
     - 0.001 %
     - 0.131 %
     - -0.130 %, 0.132 %
   * - fast_hot
     - 0.001 %
     - 0.130 %
     - -0.129 %, 0.131 %

The mismatch parameters of the kit's r3_cmc model (1.2 %um on the sheet
resistance, 0.01 um^1.5 on width and length) give a segment of 91.5 um a
sigma of 0.267 %, and the 18 Ohm of heads carry none. Over 68 independent
segments the ratio's hand value is a sigma of 0.0452 %, a 3 sigma of
0.136 %. The
tied-back netlist draws each half of a segment on its own, at twice the
variance on half the resistance, which gives the same hand value, and the
300-sample figure lies 4 % below it, within the 4 % that 300 samples
resolve. The locked limit of 0.5 % is 3.8 times the figure.
tests/test_resistor_bench.py requires the 3 sigma of 200 schematic
samples at tt to lie within 25 % of the hand value,
and it plants a ratio of +0.40 % and -0.40 % by lengthening one segment
of A or of B, which the bench must return within 0.01 %. The figure hardly
changes with the corner, because the model's mismatch does not scale with
the sheet resistance and the seeds are the same.

5.5 Variants
------------

The variants below are cells of signoff/primitives.toml, drawn and
signed off like the resistor pair, and checked by ``make
check-resistors``. They have no bench.

.. list-table::
   :header-rows: 1
   :widths: 34 10 14 10 16 8 8

   * - Cell
     - Resistor
     - w, l (um)
     - Segments
     - Pattern
     - Wells
     - Dummies
   * - resistors_rppd_common_centroid
     - rppd
     - 0.5, 4
     - 8
     - common_centroid
     - half, a unit without a well between those of A and B
     - 1
   * - resistors_rsil_full_well
     - rsil
     - 0.5, 8
     - 8
     - common_centroid
     - all units, two of B share a well
     - 2
   * - resistors_rsil_interdigitated_full_well
     - rsil
     - 0.5, 4
     - 4
     - interdigitated
     - all units, every neighbour of the other resistor
     - 1
   * - resistors_rsil_half_well_no_dummies
     - rsil
     - 1.31, 6
     - 8
     - interdigitated
     - half, each 2.98 um wide
     - none
   * - resistors_rsil_grouped_half_well
     - rsil
     - 0.5, 4
     - 8
     - grouped
     - half, two units of each resistor in one 2.72 um well, the wells of
       A and B 1.8 um apart
     - 1

6 Capacitor array
=================

6.1 Generator
-------------

The array holds the two capacitors A and B of the poly-phase filter in
one row of cap_cmim plates, each plate one kit PCell. A's plates are
joined above the row, the top plates (TopMetal1) on one bus and the
bottom plates (Metal5) on another, and B's plates below it, so that no
wire of one capacitor crosses a plate of the other. Every plate is
joined to its buses by straps as wide as the plate, which leave no notch
facing the MIM. Both buses of A and both of B run the whole length of the
row whatever the order, so that the two capacitors carry the same bus
capacitance. Neighbouring plates are 1.8 um apart, which is the
wide-line Metal5 space (M5.f, 0.6 um) between the two 0.6 um Metal5
enclosures, and more than the TopMetal1 space of 1.64 um. A ptap ring
around the array ties the substrate to VSS. The generator parameters are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Parameter
     - Meaning
     - Signed-off value
   * - w, l
     - sides of one plate (the MIM), within the kit's 1.14 um to 1 mm and
       the MIM area rules of 1.3 to 5625 um2
     - 11.4 um, 11.4 um
   * - units
     - plates per capacitor, even for the common-centroid pattern
     - 2
   * - pattern
     - common_centroid (ABBA, ABABBABA) or interdigitated (ABAB)
     - common_centroid
   * - dummies
     - strip (a narrow plate at each end of the row), unit (a full plate
       at each end) or none
     - strip
   * - strip
     - width of a strip dummy, wide enough for a TopMetal1 plate of
       1.64 um (two via columns, 2.4 um)
     - 2.4 um
   * - shield
     - a Metal1 plate under every plate, joined to the ring
     - off
   * - guarded
     - every parasitic of a top plate on its own bottom-plate net (below)
     - on
   * - ring
     - ptap only
     - ptap, 1.0 um wide

A dummy has both plates on the ring. Its TopMetal1 and Metal5 are
carried out to the side of the ring, joined there by a TopVia1 and taken
down to the ring's Metal1 by a stack of Via4 to Via1. The sign-off LVS
drops these shorted dummies, so the schematic leaves them out. The
generator offers no ring of dummies around the row. In one row the top
and bottom sides of every plate face the same buses, so only the two
ends need dummies, and a ring would have to be crossed by the straps.

The parameter guarded (off by default, on in the signed-off cell) draws
the array so that every parasitic of a top plate ends on the bottom plate
of the same capacitor, which is the drive node it returns to in the
filter (*Tafloc architecture*, Section 5.2). There a top plate's
capacitance to VSS or to the other capacitor's top plate loses swing,
while capacitance to its own bottom plate only adds to C. The guarded
array differs from the plain one as follows.

* The dummies at the row ends have both plates on the bottom-plate net
  of the capacitor beside them. In every gap between two plates stands a
  strip tied in the same way, one of each capacitor where plates of A and
  B meet and one of the capacitor whose two plates meet, so that every
  plate faces a strip of its own net on both sides and A and B carry the
  same strip capacitance. The strips are named parts (separator_N_a and
  separator_N_b in gap N, counted from the left), so that the named-part
  check finds each of them.
* Each plate's Metal5 reaches 2.6 um beyond its MIM on the side away
  from its own bus (2 um beyond the kit's enclosure) and merges with the
  Metal5 of every neighbour of the same net, so that the fringe of its top
  plate lands on its own bottom plate.
* A's bottom plates join a Metal5 sheet above the row and B's a sheet
  below it. Under each sheet lies a Metal3 sheet of the same net, and
  between the two the top-plate bus runs on Metal4, 0.6 um wide, with a
  Metal4 guard of the bottom-plate net 0.7 um away on each side, stitched
  to both sheets every 4 um. Each top plate drops to the bus through a
  TopVia1 and Via4 in a hole of the Metal5 sheet.

The guards are needed because of how Magic extracts the fringe of a wire
to the substrate. A Metal4 bus of 1.0 um by 81 um between the two sheets,
without guards, still carried 4.4 fF to VSS with its edges 1.0 um inside
the sheets' edges, and 2.1 fF with 7 um of sheet beyond each edge. With a
Metal4 line of the sheets' net 0.8 um from each edge it carried 0.14 fF,
because Magic ends a fringe at the nearest shape on the same metal. These
figures come from extractions of scratch copies of the array with
12.86 um plates (``signoff run --only pex`` on a configuration under
build/, 2026-12-21), in which the bus was cut from the plates, so that it
formed a net of its own.

The ports of a guarded array are TA and TB on Metal4 at the left end of
their buses, and BA and BB on Metal5 at the left end of their sheets.

The ports are listed below. The kit names the top plate first (PLUS on
TopMetal1, MINUS on Metal5), and the netlists write every plate in that
order.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Function
   * - TA
     - top plate of A, on the TopMetal1 bus above the row
   * - BA
     - bottom plate of A, on the Metal5 bus above the row
   * - TB
     - top plate of B, on the TopMetal1 bus below the row
   * - BB
     - bottom plate of B, on the Metal5 bus below the row
   * - VSS
     - substrate, guard ring, dummies and shield

In the filter the bottom plate goes to the drive node, which is driven
from a low impedance, and the top plate to the output. The bottom
plate's own capacitance then loads the driver and not the output.

The sign-off LVS merges the parallel plates of a capacitor and holds the
sums of their area and perimeter to 1 %. One plate of the two-plate
capacitor_array drawn 3 % wide is therefore caught, but in a variant of
four plates a single plate may be up to 4 % off unseen, and a plate with
w and l exchanged is never seen. tests/test_plain.py shows this in
Netgen with the kit's setup and compares every plate's w and l of the
two netlist writers itself. In capacitor_array a wrong plate would also
show as a ratio error in the mismatch bench.

6.2 Signed-off cell capacitor_array
-----------------------------------

The signed-off cell holds the two capacitors of the filter, each two
plates of 11.4 um by 11.4 um in the order ABBA, guarded, with a strip
dummy of 2.4 um at each end and five separator strips of 2.4 um, and no
shield. From the kit's cap_carea of 1.5 fF/um2 and CJSW of 0.04 fF/um each
capacitor is 393.5 fF at 27 C typical in the schematic. The plate side
comes from the filter's choice of C (*Poly-phase filter*, Section 5.10).
The cell is 83.96 um by 26.20 um, 2199.8 um2, in ``signoff run -v
signoff/primitives.toml`` on this commit (signoff 1.6c, 2026-12-21, row
capacitor_array_area, within the floorplan line of 2400 um2 for the two
capacitors with strip dummies).

The table below sets the array against the simplest layout of the same
value, two plates of 16.15 um side by side in the same kind of ring
(variant caps_simple_pair, 393.8 fF each in the schematic). Both areas
are the bounding boxes of the same sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Layout
     - Plates
     - Bounding box
     - Area
   * - capacitor_array
     - 4 of 11.4 um, 2 strip dummies and 5 strips
     - 83.96 um by 26.20 um
     - 2199.8 um2
   * - caps_simple_pair
     - 2 of 16.15 um
     - 37.66 um by 24.04 um
     - 905.3 um2

The array costs 1294.5 um2 (2.4 times) more than the plain pair. It is
46.30 um longer, because its row holds four plates, seven strips and ten
gaps where the pair holds two plates and one gap, and 2.16 um higher,
because its sheets and buses lie above and below the row. The plain pair
has no common centroid, no dummies and no guarding, so a linear gradient
of the MIM thickness along the row and the etch at its open ends enter
the ratio in full, and its top plates load on VSS and on each other.

6.3 Value and bottom plate
--------------------------

The bench benches/capacitors.sp drives one net at a time at 10 kHz with
every other net at AC ground, all on one instance, and reads the
capacitance from the currents into the held sources. It prints each
capacitor's value between its plates and the capacitance of each bottom
plate to every net but its own top plate. The figures below come from
the stretch rows of the sign-off run of Section 6.2 (extracted netlist).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - -40 C
     - 27 C
     - 85 C
   * - capacitor_value_a and _b at tt
     - 433.63 fF
     - 433.72 fF
     - 433.81 fF
   * - capacitor_value_a and _b at slow_cold (wcs)
     - 472.61 fF
     - 472.71 fF
     - 472.80 fF
   * - capacitor_value_a and _b at fast_hot (bcs)
     - 394.65 fF
     - 394.73 fF
     - 394.81 fF

A and B are equal at every corner and temperature. The extraction adds
40.19 fF between the plates of each capacitor to the 393.5 fF of the
model: the top-plate bus between its guards and sheets, the straps over
the bottom plate and the strips beside each plate. In the filter this
capacitance returns to the drive node and adds to C. Before the strip
between the two plates of B was drawn, A carried 2.57 fF more than B,
because each plate of A faced a strip of its own net on both sides and
each plate of B on one side only, and capacitor_mismatch failed at
0.86 % with the mean at +0.6 % (``signoff run -v
signoff/primitives.toml``, 2026-12-21). The bottom plate of A carries
40.94 fF to the other nets and that of B 37.88 fF (rows capacitor_bottom_a
and capacitor_bottom_b, the same at every corner), of which 25.77 and
22.72 fF go to VSS and 15.01 fF to the other bottom plate. A's sheet lies
above the row and B's below it, next to different sides of the ring.
tests/test_capacitor_bench.py holds the bench on the schematic to the value
from the kit's card within 0.5 %, and reads back a planted bottom-plate
load of 30 fF and 20 fF exactly.

6.4 Matching
------------

The table below gives capacitors.mismatch_pct, C(A)/C(B) - 1, from the
sign-off run of Section 6.2 (40 samples at each corner with fixed seeds),
read from the mean plus and minus 3 sigma that signoff reports for each
corner.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 25 25

   * - Corner
     - Mean
     - 3 sigma
     - Edges
     - Limit
   * - tt
     - +0.020 %
     - 0.264 %
     - -0.245 %, 0.284 %
     - within 0.5 %
   * - slow_cold
     - +0.020 %
     - 0.267 %
     - -0.247 %, 0.286 %
     - within 0.5 %
   * - fast_hot
     - +0.019 %
     - 0.262 %
     - -0.242 %, 0.281 %
     - within 0.5 %

With 300 samples (``signoff sim signoff/primitives.toml capacitors
--corner tt,slow_cold,fast_hot --samples 300 -j 8`` on the extracted
netlist, 2026-12-21) the edges are given below, and they are the figures
to design with.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Mean
     - 3 sigma
     - Edges
   * - tt
     - -0.001 %
     - 0.241 %
     - -0.242 %, 0.240 %
   * - slow_cold
     - -0.001 %
     - 0.243 %
     - -0.244 %, 0.242 %
   * - fast_hot
     - -0.001 %
     - 0.239 %
     - -0.239 %, 0.238 %

The kit draws the area factor of every cap_cmim from a gauss of sigma
0.01 and scales it by 1/sqrt(w l) in um, so a plate of 11.4 um has a
sigma of 0.0877 %, a capacitor of two plates 0.0620 % and the ratio
0.0877 %, a 3 sigma of 0.263 %. The 300-sample figure lies 8 % below
that hand value, and the 40 fixed seeds give 0.5 % more. The locked
limit of 0.5 % is 2.1 times the worst 300-sample edge.
tests/test_capacitor_bench.py requires the 3 sigma of 200 schematic
samples at tt to lie within 25 % of the hand value, and it plants +0.40 %
and -0.40 % by resizing B's plates, which the bench returns within
0.01 %.

The nominal values of A and B are equal (Section 6.3), so the means are
sampling error. A constant ratio error of the filter's capacitors would be
a gain error of the period, which the two-point trim removes.

6.5 Variants
------------

The variants below are cells of signoff/primitives.toml, drawn and
signed off like the array. They have no bench. The areas are those of
the same sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 30 12 7 17 9 7 8 10

   * - Cell
     - w, l (um)
     - Units
     - Pattern
     - Dummies
     - Shield
     - Guarded
     - Area (um2)
   * - caps_interdigitated_unit_dummies
     - 8, 10
     - 3
     - interdigitated
     - unit
     - no
     - no
     - 1528.4
   * - caps_guarded_interdigitated
     - 6, 6
     - 2
     - interdigitated
     - unit
     - no
     - yes
     - 1534.2
   * - caps_shielded_four_units
     - 7, 7
     - 4
     - common_centroid
     - strip
     - yes
     - no
     - 1230.4
   * - caps_simple_pair
     - 16.15, 16.15
     - 1
     - interdigitated
     - none
     - no
     - no
     - 905.3
   * - caps_no_dummies
     - 5, 5
     - 2
     - common_centroid
     - none
     - no
     - no
     - 404.28

7 Named-part check
==================

The check reads a cell's GDS and fails, naming the part, when a guard ring
or dummy promised by the cell's entry in tafloc/sizing.py is missing, is
placed below the top cell only, or is empty. It runs as
``make check-parts`` on every drawn cell and variant. A dummy drawn under
another name counts as missing, and a cell that promises no dummies (such
as pair_lv_pmos_no_dummies) is checked for its guard ring alone. The
wells of a resistor pair and the shield of a capacitor array are parts
as well. Five planted faults in signoff/primitives.toml make the
generators leave out a part, and the check must fail on each with the
name of that part, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Fault
     - Change to the generator
     - Part named
   * - missing_guard_ring
     - the mirror is drawn without its guard ring
     - current_mirror_guard_ring
   * - missing_dummy
     - the mirror is drawn with its left dummies only
     - current_mirror_dummy_right
   * - missing_pair_dummy
     - the pair is drawn with its right dummy only
     - differential_pair_dummy_left
   * - missing_resistor_dummy
     - the resistor pair is drawn with its left dummies only
     - resistor_pair_dummy_right
   * - missing_capacitor_dummy
     - the capacitor array is drawn with its left dummy only
     - capacitor_array_dummy_right

8 Using the generators
======================

8.1 From Python inside KLayout
------------------------------

The generators draw with the SG13_dev PCells, which only KLayout's own
interpreter registers, so a script that calls them runs under
``klayout -zz -r`` with KLAYOUT_PATH set to the kit's klayout folder and
a temporary folder of its own. The layout must be set to the kit's
technology before anything is drawn. A minimal script is given below.

.. code-block:: python

   import sys
   import pya

   sys.path.insert(0, "/path/to/clone")
   from tafloc import kit
   from tafloc.layout import capacitor_array

   layout = pya.Layout()
   layout.dbu = 0.001
   layout.technology_name = kit.entry()["technology"]
   capacitor_array.draw(layout, "filter_caps", w=10.0, l=10.0, units=4, dummies="unit", shield=True)
   layout.write("filter_caps.gds")

It is run from the root of the clone as shown below, where
examples/filter_caps.py is the same script.

.. code-block:: sh

   PDK=ihp-sg13g2 KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
       TMPDIR=$(mktemp -d) klayout -zz -r examples/filter_caps.py -rd out=filter_caps.gds

The entry points of the generators are listed below. Each ``draw`` takes
the layout and the name of the new top cell first, and each ``signed_off``
draws the entry of that name in tafloc/sizing.py. A size outside the
kit's or the generator's limits raises kit.SizeError with the reason,
before anything is written.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Module of tafloc.layout
     - Call
   * - tap_ring
     - ring(layout, name, kind, inner, width)
   * - current_mirror
     - draw(layout, name, flavour, w, l, fingers, ratio, dummies, ring_kind, ring_width, rows, cascode)
   * - differential_pair
     - draw(layout, name, flavour, w, l, fingers, pattern, dummies, ring_kind, ring_width)
   * - resistor_pair
     - draw(layout, name, kind, w, l, segments, pattern, dummies, well_fraction, ring_kind, ring_width)
   * - capacitor_array
     - draw(layout, name, w, l, units, pattern, dummies, strip, shield, ring_kind, ring_width)

8.2 Cells of tafloc/sizing.py
-----------------------------

Every signed-off cell and variant is an entry of tafloc/sizing.py, which
both the layout generators and the netlist writers read. ``make
layouts`` draws all of them into build/gds, and one or more are drawn
elsewhere by the command below.

.. code-block:: sh

   PDK=ihp-sg13g2 KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
       TMPDIR=$(mktemp -d) klayout -zz -r layout/build.py -rd cells=capacitor_array,caps_no_dummies -rd out=DIR

The netlist of the same entry is written by ``python -m tafloc.netlist
--out DIR NAME`` (through Hdl21) or with ``--plain``. From Python,
``tafloc.netlist.hdl.capacitor_array(w, l, units, ...)`` returns the
Hdl21 module of any sizes, and ``tafloc.netlist.plain.capacitor_array``
with ``plain.spice`` the same subcircuit as text. A new size is signed
off by adding it to tafloc/sizing.py and to the cells of
signoff/primitives.toml, so that ``signoff run`` checks its DRC, LVS and
extraction.

9 Release 1 figures
===================

The table below collects the signed-off cells of release 1 with their
area and their matching figure at each corner. Every figure comes from
one ``signoff run -v signoff/primitives.toml`` on this commit (signoff
1.6c, 2026-12-21, 40 samples at each corner with signoff's fixed seeds),
which make test runs in the same way. Its matching figures are those of
the runs of Sections 5.4 and 6.4 to the last digit printed. The resistor
pair is simulated on its tied-back netlist and every other cell on
Magic's netlist. The mean and 3 sigma are read from the mean plus and
minus 3 sigma that the run reports for each corner
(build/signoff/primitives/spec/values.csv). The matching figures of the
300-sample runs in Sections 3.3, 4.3, 5.4 and 6.4 are the ones to design
with.

.. list-table::
   :header-rows: 1
   :widths: 18 12 18 17 17 18

   * - Cell
     - Area (um2)
     - Figure
     - tt mean, 3 sigma
     - slow_cold mean, 3 sigma
     - fast_hot mean, 3 sigma
   * - guard_rings
     - 97.0
     - none
     -
     -
     -
   * - current_mirror
     - 481.2
     - mirror.ratio_error_pct (within 2 %)
     - -0.06 %, 0.78 %
     - -0.10 %, 0.89 %
     - -0.05 %, 0.71 %
   * - differential_pair
     - 490.75
     - pair.offset_mv (within 10 mV)
     - 0.06 mV, 3.31 mV
     - 0.06 mV, 3.30 mV
     - 0.06 mV, 3.31 mV
   * - resistor_pair
     - 9438.1
     - resistors.mismatch_pct (within 0.5 %)
     - 0.005 %, 0.148 %
     - 0.005 %, 0.149 %
     - 0.005 %, 0.148 %
   * - capacitor_array
     - 2199.8
     - capacitors.mismatch_pct (within 0.5 %)
     - 0.020 %, 0.264 %
     - 0.020 %, 0.267 %
     - 0.019 %, 0.262 %

Every locked matching row is met at every corner. The own rows
mirror_ratio_margin, pair_offset_detector, mirror_area, pair_area and
capacitor_array_area are met as well. The own row resistor_pair_area is
missed by 11.0 % (9438.1 um2 against 8500 um2) and stands on
signoff/pending as out of reach (Section 5.2).

10 Crossing corners
===================

The three locked corners move the MOS devices and the passives (rsil,
rppd, cap_cmim and the HBTs) in one direction together. On a die they can
move apart, so signoff/primitives.toml adds two crossing corners, listed
below, and runs every matching bench there with the same 40 fixed seeds.
The own rows mirror_ratio_crossings, pair_offset_crossings,
resistor_mismatch_crossings and capacitor_mismatch_crossings hold the
locked limits at both crossings, and mirror_ratio_margin and
pair_offset_detector name them as well. Every row that names no corners,
the areas and the printed figures among them, runs at all five corners.

.. list-table::
   :header-rows: 1
   :widths: 22 14 34 15 15

   * - Corner
     - MOS
     - Resistor, capacitor, HBT
     - Temperature
     - Supply
   * - ss_bcs_cold
     - ss
     - bcs
     - -40 C
     - 1.2 V
   * - ff_wcs_hot
     - ff
     - wcs
     - 85 C
     - 1.08 V

The results of the sign-off run of Section 9 are given below, as mean
and 3 sigma read from the edges that the run reports for each corner.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - ss_bcs_cold
     - ff_wcs_hot
     - Limit
   * - mirror.ratio_error_pct
     - -0.10 %, 0.89 %
     - -0.23 %, 0.71 %
     - within 2 % (own 1.4 %)
   * - pair.offset_mv
     - 0.06 mV, 3.30 mV
     - 0.06 mV, 3.31 mV
     - within 10 mV (own 5 mV)
   * - resistors.mismatch_pct
     - 0.005 %, 0.148 %
     - 0.005 %, 0.149 %
     - within 0.5 %
   * - capacitors.mismatch_pct
     - 0.019 %, 0.262 %
     - 0.020 %, 0.267 %
     - within 0.5 %

Every matching row is met at both crossings. Each ratio follows its own
device corner, so the crossings repeat the spread of the locked corner
with the same MOS or passive corner. The mirror is the exception at
ff_wcs_hot, where its mean moves to -0.23 %. At 1.08 V the output held at
0.8 V leaves the output device 0.28 V, against 0.4 V at the locked
corners, and the worst edge is -0.94 %. The pair, resistor and capacitor
benches draw no current from the supply, which each row states in its
reason.

The stretch row mirror_compliance (at least 0.9 V) is missed at
ff_wcs_hot, where the ratio has dropped by 0.5 % at 0.846 V. The mirror
keeps 0.234 V between OUT and its supply there, close to the 0.244 V at
fast_hot and 1.2 V, so the lower figure is the 0.12 V of lower supply and
not a change in the mirror. The row was written for 1.2 V. It stays
printed as a miss in every sign-off run, and the charge pump must be
designed with 0.846 V as the mirror's compliance at 1.08 V.
