=================
Poly-phase filter
=================

1 Design
========

polyphase_filter is the RC poly-phase filter of the thermal sensor, drawn
as in Section III-C of *A compact resistor-based CMOS temperature sensor
with an RC poly-phase filter and a frequency-locked loop*. It is built only
from two signed-off primitives: the rsil resistors A and B of resistor_pair
and the two cap_cmim capacitors of capacitor_array. Half P carries resistor
A from the drive node DP to the output OP and capacitor A from OP to the
anti-phase drive node DN. Half N is the mirror image, with resistor B from
DN to ON and capacitor B from ON to DP. Driven by anti-phase square waves
of amplitude V_A, the difference OP - ON crosses zero a quarter period
after the rising edge of DP when the period is T = 4RC ln(2+sqrt3), and
each output then swings by (1+sqrt3) V_A (eq. (5), tafloc/models/ppf.py).
Here RC is the filter's effective product, taken from the frequency at
which the phase of (OP - ON)/(DP - DN) is -90 degrees (Section 3), and
not the product of the drawn resistor and capacitor in the table below.
The parasitics about double it: at tt, 27 C RC is 67.80 ns and the period
358.0 ns, while 4RC ln(2+sqrt3) of the drawn parts alone is 176.2 ns
(Section 3).

The output-end 20 segments (10 of 34 units, 29.4 %) of each resistor lie
over an n-well that is tied to the drive node that the same half's
capacitor returns to (WA to DN, WB to DP). Their capacitance to the well
then adds to C instead of loading the output (*Tafloc architecture*,
Section 5.2). The bottom plates of the capacitors (Metal5) are on the drive
nodes and the top plates on the outputs, because the bottom plate carries
the larger parasitic to the substrate and a drive node is driven hard
while an output is not.

Every other parasitic of an output ends on the same drive node, where it
only adds to C. The capacitor array is drawn guarded (*Tafloc primitives*,
Section 6.1): the dummies and the strips where A and B meet are tied to
the bottom plate beside them, and each top-plate bus runs on Metal4
between guards and sheets of its own bottom-plate net. Each output rises
from its resistor terminal to its bus on Metal4 in the same way, between
two guards over a Metal3 strip of its drive node, OB at the left to the
bus of B below the array's row and OA at the right to the bus of A above
it. The drive risers join those strips, so IA feeds the strip under OB
and IB the strip under OA. OP and ON never run side by side. The
resistors are placed in the grouped order (two units of A, then two of
B), which halves the faces between the bodies of A and B. Section 3.2
gives what is left on the outputs.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Metal
     - Function
   * - DP
     - Metal3
     - drive node of half P (input of resistor A), bottom plate of
       capacitor B, well of resistor B, strip and guards under ON
   * - DN
     - Metal3
     - drive node of half N (input of resistor B), bottom plate of
       capacitor A, well of resistor A, strip and guards under OP
   * - OP
     - Metal4
     - output of half P, top plate of capacitor A
   * - ON
     - Metal4
     - output of half N, top plate of capacitor B
   * - VSS
     - Metal1
     - substrate and both guard rings

The parts and sizes of the signed-off cell are given below. The filter's
sizing entry names its resistor and capacitor cells (resistor_pair and
capacitor_array), so that a change of R0 or C in a primitive reaches the
filter. The sizes were chosen by the points of Section 5.9.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - resistors
     - subcell polyphase_filter_resistors, drawn as resistor_pair: rsil,
       w = 0.5 um, 68 segments of 91.5 um per resistor in the grouped
       order, one dummy per side, 84.98 kOhm at 27 C typical (*Tafloc
       primitives*, Section 5)
   * - capacitors
     - subcell polyphase_filter_capacitors, drawn as capacitor_array: two
       plates of 11.4 x 11.4 um per capacitor in the order ABBA, guarded,
       with strip dummies, 393.5 fF per capacitor (*Tafloc primitives*,
       Section 6)
   * - placement
     - resistor pair unrotated at the origin, the array centred above it
       with the two guard rings abutting, so that VSS joins directly
   * - routing
     - OP and ON on Metal4 between guards of DN and DP, over Metal3 strips
       of DN and DP beside the resistor pair's ring, each turning into its
       capacitor's bus
   * - bounding box
     - 98.49 x 122.78 um, 12093 um2 (polyphase_filter.area_um2 of the
       sign-off run named below), against 10900 um2 for the two lines of
       the floorplan (resistors 8500 um2, capacitors 2400 um2)
   * - named parts
     - resistors, capacitors (make check-parts)

DRC, LVS and extraction of the cell pass in signoff/thermal_sensor.toml
(LVS: 140 devices and 5 ports) in ``signoff run -v
signoff/thermal_sensor.toml`` on this commit (signoff 1.6c, 2026-12-21),
the same run that make test makes.
LVS compares resistors after series merging and never their bulk
terminal, so the wells were compared by following each chain of rsil
segments from DP and from DN through Magic's netlist of this layout
(build/magic/polyphase_filter.spice, with a short script outside the
repository, 2026-12-21): the last 20 of the 68 segments from DP to OP
have their bulk on DN, those from DN to ON on DP, and the rest on VSS. No
automatic check holds this for the filter yet, because make
check-resistors reads resistor-pair cells only.

2 Tied-back netlist
===================

Magic extracts every rsil body a second time as a floating net, so the
capacitance between neighbouring bodies loads nothing in its netlist. The
filter is therefore signed off on a netlist of the project's own
(extracted = "$tied_polyphase_filter" in signoff/thermal_sensor.toml),
written by make bodies with tafloc.netlist.tie_back from Magic's netlist
(make magic). The step follows each resistor from its input port, splits
every segment into two halves of l/2 and ties the segment's body to the
middle node. Each half takes half of the model's contact resistance
(rzspec) and head length (lhead), so that the two halves have the
resistance of the whole segment. Their bulk capacitance is 0.3 % above the
whole segment's, because the model adds the width of each end to the
perimeter (8.3017 fF against 8.2767 fF for an 86 um segment, in a probe
with ngspice on the kit's card).

Each body net is placed by the point that its name spells, which must lie
in exactly one of the body boxes that the layout generator writes beside
the GDS (build/gds/polyphase_filter.bodies.json), and the boxes are listed
in the order of each resistor's current. The step stops on a body in no
box or in two, two bodies in one box, a segment without a body, a chain
that branches or ends early, and any netlist line it cannot read. It keeps
the capacitance between bodies and from a body to other signal nets, and
drops a body's capacitance to VSS and to its own bulk, which the kit's
model carries already. A dummy's body goes to the net of its shorted
segment. The figures of the signed-off cells are given below (make bodies
on this commit, 2026-12-21).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Cell
     - Kept (fF)
     - Dropped (fF)
     - Floating bodies
   * - polyphase_filter
     - 1197.6
     - 775.1
     - 138
   * - resistor_pair
     - 990.0
     - 773.6
     - 138

On resistor_pair the attached capacitance was compared with the hand
value of the kit's Magic rule for poly sidewalls (11.722 aF/um over the
space less 0.023 um, times the facing length) by tests/test_tie_back.py.
Every group lies 1.87 % below the hand value, within the 5 % of the test:
225.4 fF by hand and 221.2 fF attached between A and B (33 faces of the
grouped order), 348.4 and 341.9 fF within each resistor (51 faces) and
13.7 and 13.4 fF from the end bodies to the dummies. The capacitance to
signal nets is mostly the fringe from a body of one resistor to the well
of the other beside it. The full sideoverlap coefficient over the facing
length gives about ten times what Magic extracts, because Magic shields
the fringe with distance in a way this project has not modelled, so this
group has no hand value within 5 % and stays a listed miss of the test
(marked xfail).

The coupling lengthens every period. On the first layout of the filter
(commit 58ed7d4: interdigitated order, 86 um segments, 0.6 pF) the
ppf_model bench was run on Magic's netlist without the bodies (signoff
sim with -D tied_polyphase_filter=) and on the tied-back netlist, at every
corner and temperature, on 2026-12-21 (``signoff sim
signoff/thermal_sensor.toml ppf_model -j 3`` with and without that
option). The lock period rose by 25.5 % at tt, 27 C (356.6 to 447.5 ns),
by 27.4 % at fast, -40 C (226.8 to 289.0 ns) and by 23.8 % at slow, 85 C
(512.9 to 635.2 ns). This is the 27 % of the first probe (*Tafloc
architecture*, Section 5.1), which had dropped the body-to-bulk
capacitance in the same way. The swing error grew from -2.90 % to
-3.83 % at tt, 27 C. The grouped order of the present layout halves the
faces between A and B.

3 Figures against eq. (5)
=========================

The ppf_model bench (benches/ppf_model.py) finds RC from the frequency at
which the phase of (OP - ON)/(DP - DN) is -90 degrees. It then drives DP
and DN from ideal sources with edges of T/10000, starts OP and ON in the
periodic steady state of eq. (5), settles two periods and searches the
period at which the rising zero of OP - ON sits at T/4. period_error_pct
compares that period with 4RC ln(2+sqrt3), and swing_error_pct the larger
single-ended swing of OP and ON with (1+sqrt3) V_A, which are also printed
on their own (op_swing_error_pct, on_swing_error_pct). drive_ua is the mean
current that the sources draw while each is high. The bench also prints the
drawn parts of the same netlist at the same corner, the DC resistance of
resistors A and B and the capacitance of the cap_cmim devices of capacitors
A and B alone (drawn_r_a_kohm to drawn_c_b_ff, with the means drawn_r_kohm
and drawn_c_ff), and from the means drawn_period_ns = 4RC ln(2+sqrt3) and
parasitic_share_pct, by which the lock period exceeds the drawn period. A
cell without cap_cmim or without a DC path through a resistor fails the run.
On an ideal lumped filter of 80 kOhm and 0.6 pF (a 20 um cap_cmim square)
the bench gives RC, the period and the swing within 0.1 % of the closed
forms and the drawn R and C within 1e-5 (tests/test_ppf_bench.py).

The figures of the signed-off filter are given below, from the sign-off
run ``signoff run -v signoff/thermal_sensor.toml`` on this commit
(signoff 1.6c, 2026-12-21), which make test runs in the same way. Drawn T
is 4RC ln(2+sqrt3) of the drawn resistors and capacitors alone, and the
parasitic share is the part of the lock period above it.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 12 12 12 10 10 10

   * - Corner, temp
     - RC (ns)
     - T (ns)
     - Period error (%)
     - Swing OP (%)
     - Swing ON (%)
     - Drive (uA)
     - Drawn T (ns)
     - Parasitic share (%)
   * - tt, -40 C
     - 53.80
     - 284.1
     - +0.240
     - -0.944
     - -1.323
     - 24.54
     - 139.8
     - 103.2
   * - tt, 27 C
     - 67.80
     - 358.0
     - +0.240
     - -0.944
     - -1.323
     - 19.48
     - 176.2
     - 103.2
   * - tt, 85 C
     - 80.06
     - 422.8
     - +0.240
     - -0.944
     - -1.323
     - 16.49
     - 208.1
     - 103.2
   * - slow, -40 C
     - 64.23
     - 339.1
     - +0.205
     - -0.852
     - -1.218
     - 21.53
     - 174.8
     - 93.9
   * - slow, 27 C
     - 80.94
     - 427.3
     - +0.205
     - -0.852
     - -1.217
     - 17.09
     - 220.3
     - 93.9
   * - slow, 85 C
     - 95.59
     - 504.6
     - +0.205
     - -0.852
     - -1.217
     - 14.47
     - 260.2
     - 93.9
   * - fast, -40 C
     - 44.10
     - 232.9
     - +0.281
     - -1.054
     - -1.447
     - 28.51
     - 108.6
     - 114.6
   * - fast, 27 C
     - 55.57
     - 293.5
     - +0.281
     - -1.053
     - -1.446
     - 22.63
     - 136.8
     - 114.6
   * - fast, 85 C
     - 65.62
     - 346.7
     - +0.281
     - -1.053
     - -1.446
     - 19.16
     - 161.6
     - 114.5

ppf_swing_model (within 2 %) is met at every point, with a worst figure of
-1.447 % at fast, -40 C, 0.553 % inside the limit. ppf_period_model
(within 2 %) is met with a worst figure of +0.281 %. Both errors depend on
the corner and not on the temperature, because every resistance of the
filter scales alike and no capacitance follows the temperature. They are
worst at fast, where the bcs MIM is 10 % smaller against the same
parasitics. ON loses 0.37 to 0.39 % more swing than OP at every point. Its
guarded riser runs the height of the resistor pair, and its drive node
carries 14.3 fF more return capacitance (Section 3.2), but what costs ON
the extra swing was not split further.

The parasitics about double the period of the drawn parts (94 % at slow,
103 % at tt and 115 % at fast above drawn T). Most of this is the
rsil capacitance to the bootstrapped wells and between neighbouring bodies,
which the tied-back netlist holds and which does not follow the MIM's
corners, so the drawn R and C alone do not predict the period.

The bench was run once outside CI at tt, 27 C with V_A at 1.08, 1.2 and
1.32 V (``signoff sim signoff/thermal_sensor.toml ppf_model --corner tt
--at temp=27 --at vdd=1.08,1.2,1.32 -j 3``, 2026-12-21). Both errors are
independent of V_A, as eq. (5) says they must be: the period error was
+0.2402, +0.2401 and +0.2400 % and the swing error -1.3226, -1.3228 and
-1.3228 %, while the drive current followed V_A (17.52, 19.48 and
21.42 uA).

The RC product of Magic's netlist without the bodies was compared with a
hand calculation by tests/test_ppf_hand.py. The hand value takes the kit's
rsil sheet resistance, TC1, TC2, contact resistance and bulk capacitance,
the cmim area and perimeter capacitance, the drawn segments and wells and
the wiring capacitance of Magic's netlist, and solves the -90 degree point
of the two halves in numpy. On this layout it gives 57.50 ns against the
bench's 58.24 ns at tt, 27 C (-1.27 %), and 45.64 against 46.22 ns at
-40 C (-1.25 %), within the 3 % of the test (the test's functions, run
once by hand on 2026-12-21 to print the figures). On the first layout the
difference was -0.26 %. Without the wiring the hand value is 9.7 % lower,
because the guarded wiring carries some 50 fF on each output to its return
node, and a doubled sheet resistance, the wells at the input end or the
well part on VSS move it by +96 %, -10.6 % and -12.9 %. The bench's drawn R
and C agree with the same hand values within 0.5 % on Magic's netlist and
on the tied-back one (test_drawn_parts_match_bench). The eq. (3) to (5)
functions of tafloc/models/ppf.py are held against a numerical solution of
the lumped network by tests/test_ppf_model.py.

3.1 Output capacitance of the first layout
------------------------------------------

The capacitance on OP and ON in Magic's netlist of the first layout of
the filter (build/magic/polyphase_filter.spice of commit 58ed7d4, before
the guarded array of Section 1) is broken down
below by the net at its other end and by the drawn pieces that it joins.
The breakdown was made by benches/studies/ppf_parasitics.py, run from the
repository root of that commit on 2026-12-21 with signoff 1.6c
(``.venv/bin/python benches/studies/ppf_parasitics.py``). The script parts
the pieces of that layout and does not apply to the guarded one. The study
extracts two scratch copies of build/gds/polyphase_filter.gds with
``signoff extract -D variant=NAME --to build/ppf_parasitics/extracted/NAME
build/ppf_parasitics/ppf_parasitics.toml polyphase_filter``, a
configuration under build/ with the kind, kit, layout and schematic keys of
signoff/thermal_sensor.toml. The copy "whole" is the layout unchanged, and
its netlist is identical to that of make magic. In the copy "split" each
piece of DP, DN, OP and ON and the two strip dummies carry labels of their
own, with a scratch schematic to match, because signoff extract writes no
netlist when the layout does not match the schematic (it refused a probe
copy checked against the filter's own schematic). The pieces were parted
as follows.

* Each riser was cut from its Metal2 stub by deleting its Via2, and from
  its capacitor bus by deleting its TopVia1 (OP and ON) or its Via4 (DP and
  DN). The Metal5 pad of a drive node's via stack therefore counts with
  its bus.
* Every strap of TopMetal1 and Metal5 that abuts a capacitor plate was
  shortened by 5 nm, one grid step of Magic's GDS input, at the plate's
  edge. This is the only change of drawn metal.
* Each strip dummy was cut from the ring by deleting the Via1 of its stack.

"Plates" are the TopMetal1 plates of the cmim cells with their MIM, or on
a drive node the Metal5 bottom plates. A TopMetal1 bus includes its straps
and the run out to the riser. A stub includes the resistor's terminal
metal and poly head, and on a drive node also the tie of the other
resistor's well. "Rings and substrate" is the rest of VSS, which Magic
cannot part: both guard rings, the substrate and the shorted ends of the
dummy resistors. The resistor rows hold the floating bodies and the
junctions of segments 1 to 34 (input half) and 35 to 68 (output half) of
each resistor, and the bodies of the two dummy resistors. Pieces that the
study does not part, such as a riser and its via stack or a stub and its
resistor head, share a row.

The terms of each output are given below.

.. list-table::
   :header-rows: 1
   :widths: 18 24 26 16 16

   * - Other net
     - Piece of the other net
     - Piece of the output
     - OP (fF)
     - ON (fF)
   * - VSS
     - strip dummies
     - plates
     - 2.234
     - 0
   * -
     - strip dummies
     - TopMetal1 bus and straps
     - 0.331
     - 0.304
   * -
     - rings and substrate
     - plates
     - 0.168
     - 0.177
   * -
     - rings and substrate
     - TopMetal1 bus and straps
     - 4.521
     - 3.882
   * -
     - rings and substrate
     - Metal3 riser and via stack
     - 1.091
     - 5.484
   * -
     - rings and substrate
     - Metal2 stub and resistor head
     - 0.295
     - 0.295
   * -
     -
     - sum (Magic's netlist)
     - 8.640 (8.637)
     - 10.142 (10.148)
   * - DN
     - plates
     - plates
     - 1.566
     - 0.207
   * -
     - plates
     - TopMetal1 bus and straps
     - 0.838
     - 0.381
   * -
     - bus and straps
     - plates
     - 0
     - 0.123
   * -
     - bus and straps
     - TopMetal1 bus and straps
     - 5.311
     - 0
   * -
     - bus and straps
     - Metal3 riser and via stack
     - 0.023
     - 0
   * -
     - Metal3 riser and via stack
     - TopMetal1 bus and straps
     - 0.019
     - 0
   * -
     - Metal3 riser and via stack
     - Metal3 riser and via stack
     - 1.299
     - 0
   * -
     - Metal3 riser and via stack
     - Metal2 stub and resistor head
     - 0.054
     - 0
   * -
     - Metal2 stub, resistor head and well
     - TopMetal1 bus and straps
     - 0
     - 0.018
   * -
     - Metal2 stub, resistor head and well
     - Metal2 stub and resistor head
     - 0.031
     - 0
   * -
     -
     - sum (Magic's netlist)
     - 9.141 (9.143)
     - 0.728 (0.728)
   * - DP
     - plates
     - plates
     - 0.207
     - 1.773
   * -
     - plates
     - TopMetal1 bus and straps
     - 0.401
     - 0.871
   * -
     - bus and straps
     - plates
     - 0.123
     - 0
   * -
     - bus and straps
     - TopMetal1 bus and straps
     - 0
     - 5.335
   * -
     - bus and straps
     - Metal3 riser and via stack
     - 0
     - 0.016
   * -
     - Metal3 riser and via stack
     - TopMetal1 bus and straps
     - 0
     - 0.035
   * -
     - Metal3 riser and via stack
     - Metal3 riser and via stack
     - 0
     - 0.265
   * -
     - Metal2 stub, resistor head and well
     - TopMetal1 bus and straps
     - 0
     - 0.072
   * -
     - Metal2 stub, resistor head and well
     - Metal3 riser and via stack
     - 0
     - 0.146
   * -
     - Metal2 stub, resistor head and well
     - Metal2 stub and resistor head
     - 0
     - 0.031
   * -
     -
     - sum (Magic's netlist)
     - 0.731 (0.731)
     - 8.543 (8.545)
   * - other output
     - plates
     - plates
     - 1.889
     - 1.889
   * -
     - plates
     - TopMetal1 bus and straps
     - 2.270
     - 2.270
   * -
     - bus and straps
     - plates
     - 2.270
     - 2.270
   * -
     -
     - sum (Magic's netlist)
     - 6.430 (6.430)
     - 6.430 (6.430)
   * - resistor A, input half
     - bodies and junctions
     - TopMetal1 bus and straps
     - 0
     - 0.242
   * -
     - bodies and junctions
     - Metal3 riser and via stack
     - 0
     - 0.686
   * -
     - bodies and junctions
     - Metal2 stub and resistor head
     - 0
     - 0.127
   * -
     -
     - sum (Magic's netlist)
     - 0.000 (0.000)
     - 1.055 (1.055)
   * - resistor A, output half
     - bodies and junctions
     - TopMetal1 bus and straps
     - 0
     - 0.161
   * -
     - bodies and junctions
     - Metal2 stub and resistor head
     - 0.137
     - 0
   * -
     -
     - sum (Magic's netlist)
     - 0.137 (0.137)
     - 0.161 (0.161)
   * - resistor B, input half
     - bodies and junctions
     - TopMetal1 bus and straps
     - 0
     - 0.099
   * -
     - bodies and junctions
     - Metal2 stub and resistor head
     - 0.127
     - 0
   * -
     -
     - sum (Magic's netlist)
     - 0.127 (0.127)
     - 0.099 (0.099)
   * - resistor B, output half
     - bodies and junctions
     - TopMetal1 bus and straps
     - 0
     - 0.153
   * -
     - bodies and junctions
     - Metal3 riser and via stack
     - 0
     - 0.409
   * -
     - bodies and junctions
     - Metal2 stub and resistor head
     - 0
     - 0.137
   * -
     -
     - sum (Magic's netlist)
     - 0.000 (0.000)
     - 0.699 (0.699)
   * - dummy resistors
     - bodies and junctions
     - TopMetal1 bus and straps
     - 0
     - 0.004
   * -
     - bodies and junctions
     - Metal3 riser and via stack
     - 0
     - 0.255
   * -
     - bodies and junctions
     - Metal2 stub and resistor head
     - 0.016
     - 0.016
   * -
     -
     - sum (Magic's netlist)
     - 0.016 (0.016)
     - 0.275 (0.275)

Each sum row gives the sum of the split copy and, in parentheses, the same
sum over Magic's netlist of the first layout. OP carries 25.222 fF in
the split copy against 25.221 fF in Magic's netlist (+0.004 %), and ON
28.132 against 28.140 fF (-0.028 %). No group differs by more than
0.06 %. The split copy also has 27.2 fF between pieces of one output, which
are one net in the first layout and are not in the table.

The largest row is ON's Metal3 riser to VSS, 5.484 fF, because the riser
runs 91 um along the left side of the resistors' guard ring. A hand value
from the coefficients of the kit's Magic extraction (first style, nominal
variant) and the drawn geometry gives 5.476 fF, 0.14 % below Magic. Its
parts are 0.711 fF over the ring's Metal1 (30.77 um2 at 23.122 aF/um2),
0.068 fF over the substrate (at 11.994 aF/um2), and the fringe of the
riser's edges, 0.654 fF to the ring's Metal1 (37.009 aF/um) and 4.044 fF
to the substrate (31.352 aF/um). The fringe within the 8 um sidehalo is
shared as 0.6366 atan(m d) of the edge's coefficient at distance d, as in
Magic's extraction source, with m taken as 0.02 times the overlap
coefficient per um. That factor was not read in Magic's source. The same
rule gives 1.366 fF from this riser to the rsil poly against 1.350 fF to
resistor nets in the table. The sum leaves out the riser's via stack and
the DP riser beside it at the top. It does not hold for OP's riser, which
runs beside DN's riser for 23 um (1.62 fF by the same sum against
1.091 fF).

The rows show where the outputs lose swing. The bus and straps of each
capacitor over its own bottom-plate bus (5.31 and 5.34 fF) and the fringe
from the plates (1.57 and 1.77 fF) add to C. The coupling between the
outputs (6.43 fF) is 2.27 fF from each output's plates to the other
output's bus and 1.89 fF between neighbouring plates of A and B. OP alone
couples to the strip dummies with its plates (2.23 fF), because the plates
of A end the row. ON's riser carries 4.39 fF more to VSS than OP's.

3.2 Output capacitance of the guarded layout
--------------------------------------------

The capacitance on OP and ON in Magic's netlist of the signed-off layout
(build/magic/polyphase_filter.spice written by make magic on this commit,
2026-12-21) is given below by the net at its other end, beside the sums
of Section 3.1 for the first layout. The body nets are the floating rsil
bodies, which the tie-back step attaches to their segments.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Other net
     - OP, first (fF)
     - OP, guarded (fF)
     - ON, first (fF)
     - ON, guarded (fF)
   * - own return node (DN for OP, DP for ON)
     - 9.14
     - 47.79
     - 8.55
     - 62.10
   * - VSS
     - 8.64
     - 1.82
     - 10.15
     - 1.70
   * - own drive node (DP for OP, DN for ON)
     - 0.73
     - 0.16
     - 0.73
     - 0.16
   * - other output
     - 6.43
     - 0
     - 6.43
     - 0
   * - resistor bodies
     - 0.28
     - 0.34
     - 2.29
     - 0.49

The capacitance to VSS fell by a factor of 4.7 on OP and 6.0 on ON, that
to the output's own drive node by 4.6, and the coupling between the
outputs is gone. Of what remains to VSS, 1.36 fF per capacitor lies in the
array, in Magic's netlist of capacitor_array alone, where the TopMetal1
edges of the plates and straps face no metal of their own net. Where the
rest of the 1.70 and 1.82 fF lies was not split. The capacitance to the
return nodes adds to C. ON carries 14.3 fF more of it than OP, because its
riser runs the height of the resistor pair between its guards, while OP's
rises only beside the array. tests/test_filter_returns.py holds these
terms of the built filter to at most 3 fF to VSS, 0.5 fF to the output's
own drive node and 0.1 fF to the other output, and at least 10 fF to its
return node, and shows that a planted capacitor just past each limit
fails.

4 Frequency plan
================

The frequency plan of *Tafloc architecture*, Section 5.1, is restated
below for the signed-off filter, from the sign-off run of Section 3 and the
drive bench of the same run, beside the first layout of the filter (commit
58ed7d4, Sections 3.1 and 5). The edge timing of one degree is
0.0031 T / 4.62 at the shortest period (*Tafloc architecture*, Section 5.3),
and Sensor 8's CCO must cover 4/T over the whole period range.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - Plan
     - First layout
     - Signed-off filter
   * - R0 at 27 C typical
     - 80 kOhm
     - 79.95 kOhm
     - 84.98 kOhm
   * - C (cap_cmim alone, tt, 27 C)
     - 0.6 pF
     - 600.9 fF
     - 393.5 fF
   * - order of the resistor pair
     - interdigitated
     - interdigitated
     - grouped (AABB by unit)
   * - capacitor array
     - ABBA with strip dummies
     - ABBA, dummies on VSS
     - ABBA, guarded
   * - lock period at tt, 27 C
     - 354 ns
     - 447.5 ns
     - 358.0 ns
   * - lock period range (fast, -40 C to slow, 85 C)
     - 225 to 509 ns
     - 289.0 to 635.2 ns
     - 232.9 to 504.6 ns
   * - CCO range (4/T)
     - 7.8 to 17.8 MHz
     - 6.30 to 13.84 MHz
     - 7.93 to 17.17 MHz
   * - drive periods in 20 us at slow, 85 C
     - about 40
     - 31.5
     - 39.6
   * - filter current at fast, -40 C (ideal drivers)
     - 33 uA with drivers
     - 29.13 uA
     - 28.51 uA
   * - filter, drive chain and replica at fast, -40 C (drive_current)
     - within 33 uA
     - 32.53 uA
     - 32.64 uA
   * - edge timing of one degree at fast, -40 C
     - 151 ps
     - 194 ps
     - 156 ps
   * - worst swing error (ppf_swing_model)
     - within 2 %
     - -4.23 %
     - -1.447 %
   * - worst period error (ppf_period_model)
     - within 2 %
     - +0.497 %
     - +0.281 %

The drive swing V_A is the 1.2 V supply, so the outputs peak at about
-1.04 and 2.24 V, less the swing error, and every device on them must be
hv or passive.

5 Filter study
==============

The filter study sets R0, C, the arrangement of resistors A and B and the
bootstrapped fraction of the wells with every rsil body tied back to its
segment, as the filter is signed off (*Tafloc architecture*, Section 7).
It weighs each candidate against the supply current at fast, -40 C, the
area, the lock period range over corners and temperature, and the period
and swing errors against eq. (5). The crossing slope and the edge timing
of one degree are given for the detector study.

Sections 5.1 to 5.8 are the study as run on the first layout, on
parametric netlists of its geometry, and there the candidate signed_off
and "the signed-off point" mean that layout. Section 5.9 gives the points
drawn and extracted with the guarded array, from which the signed-off
sizes come.

The study's recommended point kept R0 at 80 kOhm and the well fraction at
29.4 %, lowered C to 0.5 pF and drew the resistor pair in a grouped order
(two units of A, then two of B). It brings the lock period range back to
228.8 to 505.6 ns, close to the 225 to 509 ns of the frequency plan, with
filter and drivers at 32.3 uA at fast, -40 C. No candidate within the
current and area budgets meets ppf_swing_model with the signed-off
capacitor array, whose parasitics on the outputs must fall to under half
(Section 5.6).

5.1 Method
----------

benches/studies/ppf_study.py draws every candidate with the project's
generators in KLayout (benches/studies/ppf_layout.py calls
polyphase_filter.draw, which calls resistor_pair.draw and
capacitor_array.draw) and reads the bounding boxes and the body boxes. It
then writes a netlist of the filter on that geometry. Each segment is two
rsil halves of l/2 with rzspec and lhead halved, as the tie-back step
writes them, and the middle node carries the body. The bulk is VSS, or the
anti-phase drive node for the units over a well. The capacitors are two
cap_cmim plates each. Only the capacitances listed below are ideal
elements.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Capacitance
     - Value at 0.18 um and l = 86 um
     - Scaling
   * - neighbouring bodies, and an end body to its dummy on VSS
     - 6.30 fF
     - 11.722 aF/um / (space - 0.023 um) per um of facing length, times
       0.981
   * - heads facing across a face of A and B
     - 0.166 fF
     - as the bodies, with the space
   * - consecutive open ends of one resistor
     - 0.105 fF
     - fixed
   * - each joint and port to the bulk beneath it
     - 0.225 fF
     - fixed
   * - a jumper over a unit of the other resistor's well
     - 0.239 fF
     - fixed
   * - a body to its own two ends
     - 0.032 fF and 0.021 fF
     - fixed
   * - a body beside a unit of the other resistor's well
     - 0.364 fF
     - with l, and 0.09 um / (space - 0.09 um)
   * - each well to VSS
     - 0.189 fF per unit
     - fixed
   * - capacitor array, ten terms between DP, DN, OP, ON and VSS
     - as extracted at 14.1 um (54.3 fF in all)
     - with the plate side

The factor 0.981 makes the sidewall rule of the kit's Magic deck give
Magic's own 6.30 fF for two 86 um bodies 0.18 um apart. All other values
are Magic's extraction of the signed-off resistor pair and capacitor array
(build/bodies/resistor_pair.spice and build/extracted/capacitor_array.spice),
reduced to values per face, per joint and per plate side.

Every point is one run of the ppf_model bench (benches/ppf_model.py) in a
folder of its own (build/runs/ppf_study/NAME_CORNER_TEMP) with a copy of
the kit's .spiceinit and the header that signoff writes for the corner
(slow is ss with wcs passives, fast is ff with bcs passives, all at
1.2 V). The bench prints rc_ns, period_ns, period_error_pct,
swing_error_pct and drive_ua, and the study takes the slope of OP - ON at
its rising zero from the bench's last transient. The edge timing of one
degree is 0.0031 T / 4.62 (*Tafloc architecture*, Section 5.3), and the
current with drivers adds 2.4 uA (Section 5.8).

The runs below made every figure of this section. Each was run from the
repository root on 2026-12-20 with ngspice 45 and KLayout, with
PDK=ihp-sg13g2 and four single-thread ngspice runs side by side.

.. list-table::
   :header-rows: 1
   :widths: 8 62 12 18

   * - Run
     - Command (``python3 benches/studies/ppf_study.py`` and)
     - Points
     - Wall time
   * - R1
     - ``validate``
     - 2
     - 15 s
   * - R2
     - ``screen``
     - 33
     - 143 s
   * - R3
     - ``screen grouped_c050 grouped_c045 grouped_c050_r76
       grouped_c050_array50 grouped_c050_array0``
     - 15
     - 70 s
   * - R4
     - ``corners grouped_c050 grouped_c045 c050 grouped signed_off
       grouped_c050_array50 grouped_c050_array0 --csv
       build/runs/ppf_study/corners.csv``
     - 63
     - 234 s

One bench run took 8 to 21 s.

5.2 Validation
--------------

The parametric netlist of the signed-off point was compared with the
extracted filter at tt, 27 C (run R1). The filter's own extraction
(build/bodies/polyphase_filter.spice) did not exist when the study was
run, so the extracted side is the tied-back resistor_pair netlist joined
to the extracted capacitor_array netlist as the filter joins them (IA to
DP, IB to DN, WA to DN, WB to DP, bottom plates on the drive nodes). The
filter's routing is therefore in neither netlist. The results are given
below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Parametric
     - Extracted
     - Difference
   * - rc_ns
     - 84.08
     - 84.17
     - -0.10 %
   * - period_ns
     - 444.73
     - 445.23
     - -0.11 %
   * - drive_ua
     - 20.034
     - 20.008
     - +0.13 %
   * - period_error_pct
     - +0.403
     - +0.415
     - -0.012
   * - swing_error_pct
     - -3.190
     - -3.214
     - +0.024
   * - crossing slope (V/us)
     - 13.79
     - 13.76
     - +0.21 %

The parametric netlist holds 422.1 fF between A and B, 428.4 fF between
neighbours of one resistor and 12.6 fF to the dummies, as the extraction
does (422.1, 428.4 and 12.6 fF).

Once the filter's own extraction existed, the same command (run R5,
``python3 benches/studies/ppf_study.py validate``, 2026-12-21) compared the
parametric netlist with the tied-back filter at tt, 27 C. The parametric
RC is 0.59 % and its period 0.62 % below the filter's (84.08 against
84.58 ns, 444.7 against 447.5 ns), and its drive current 0.48 % above
(20.03 against 19.94 uA). Its swing error is 0.64 % smaller (-3.19 against
-3.83 %), because the filter's risers add to the output parasitics, so
every swing figure of this section is optimistic by about that much. The 445 ns lock period at tt, 27 C is
the figure of *Tafloc architecture*, Section 5.1, for the same cell.

5.3 Candidates
--------------

The candidates start from the signed-off point and change one factor
each. The arrangement is changed in two ways. space036 adds 0.18 um at
each of the 67 faces between A and B (0.36 um there, where the EXTBlock
layers of the two segments still abut), and grouped places two units of A
and then two of B (AABB by unit), which leaves 33 faces between A and B.
Neither is offered by the resistor pair generator, so ppf_layout.py
replaces its order or position helper while it draws, and neither layout
has been through DRC or LVS. The well fraction is drawn to whole units
(10, 17 and 34 of 34). The sizes and areas are given below (run R2 and, for
grouped_c050_r76, run R3).

.. list-table::
   :header-rows: 1
   :widths: 19 9 8 9 11 8 8 10 9 9

   * - Candidate
     - R0 (kOhm)
     - C (pF)
     - Plate (um)
     - Order
     - A-B space (um)
     - Well (%)
     - Resistor pair (um2)
     - Array (um2)
     - Filter (um2)
   * - signed_off
     - 79.95
     - 0.60
     - 14.10
     - interdigitated
     - 0.18
     - 29.4
     - 8903
     - 1687
     - 11085
   * - r72
     - 71.98
     - 0.60
     - 14.10
     - interdigitated
     - 0.18
     - 29.4
     - 8056
     - 1687
     - 10238
   * - r88
     - 88.00
     - 0.60
     - 14.10
     - interdigitated
     - 0.18
     - 29.4
     - 9759
     - 1687
     - 11942
   * - c030
     - 79.95
     - 0.30
     - 9.95
     - interdigitated
     - 0.18
     - 29.4
     - 8903
     - 1019
     - 10595
   * - c040
     - 79.95
     - 0.40
     - 11.49
     - interdigitated
     - 0.18
     - 29.4
     - 8903
     - 1289
     - 10840
   * - c050
     - 79.95
     - 0.50
     - 12.86
     - interdigitated
     - 0.18
     - 29.4
     - 8903
     - 1487
     - 10963
   * - space036
     - 79.95
     - 0.60
     - 14.10
     - interdigitated
     - 0.36
     - 29.4
     - 10005
     - 1687
     - 12459
   * - grouped
     - 79.95
     - 0.60
     - 14.10
     - grouped
     - 0.18
     - 29.4
     - 8903
     - 1687
     - 11085
   * - well0
     - 79.95
     - 0.60
     - 14.10
     - interdigitated
     - 0.18
     - 0
     - 8801
     - 1687
     - 10984
   * - well50
     - 79.95
     - 0.60
     - 14.10
     - interdigitated
     - 0.18
     - 50.0
     - 9067
     - 1687
     - 11290
   * - well100
     - 79.95
     - 0.60
     - 14.10
     - interdigitated
     - 0.18 (1.98 by NW.b1)
     - 100
     - 19930
     - 1687
     - 24817
   * - grouped_c050_r76
     - 76.15
     - 0.50
     - 12.86
     - grouped
     - 0.18
     - 29.4
     - 8499
     - 1487
     - 10559

R0 is 68 segments of the given length at 27 C typical (86, 77.3, 94.8 and
81.85 um), and C is two plates of the given side, both from the kit's
cards. The filter area is the bounding box of polyphase_filter.draw. Its
routing lies inside the two guard rings, so the filter is the resistor
pair's width by the two heights less 0.36 um where the rings abut, and the
array, narrower than the pair, leaves 531 um2 empty beside it at 0.6 pF.
The drawn cell of the first layout measured 11085.4 um2, the same as
signed_off. At 100 % every unit of A faces a well of B, so NW.b1
moves the units 1.98 um apart and the pair grows to 2.2 times its width.
At 50 % the wells of A and B meet once, at the centre, which adds 1.8 um.

The figures at the three points that bound the design are given below
(run R2 and run R3). T is the lock period, dT and swing are
period_error_pct and swing_error_pct, I is drive_ua, and the periods are
those of 20 us at slow, 85 C.

.. list-table::
   :header-rows: 1
   :widths: 16 7 7 7 7 7 7 7 8 7 6 7 7 8

   * - Candidate
     - RC tt (ns)
     - T tt (ns)
     - dT tt (%)
     - swing tt (%)
     - I tt (uA)
     - T fast -40 (ns)
     - I fast -40 (uA)
     - with drivers (uA)
     - slope fast -40 (V/us)
     - 1 C fast -40 (ps)
     - T slow 85 (ns)
     - swing slow 85 (%)
     - periods in 20 us
   * - signed_off
     - 84.08
     - 444.7
     - +0.40
     - -3.19
     - 20.03
     - 287.0
     - 29.28
     - 31.68
     - 21.15
     - 193
     - 631.4
     - -2.91
     - 31.7
   * - r72
     - 72.67
     - 384.2
     - +0.36
     - -3.11
     - 22.24
     - 247.4
     - 32.47
     - 34.87
     - 24.75
     - 166
     - 546.6
     - -2.83
     - 36.6
   * - r88
     - 96.30
     - 509.6
     - +0.45
     - -3.27
     - 18.21
     - 329.6
     - 26.62
     - 29.02
     - 18.43
     - 221
     - 722.1
     - -2.98
     - 27.7
   * - c030
     - 59.41
     - 315.4
     - +0.79
     - -4.85
     - 20.09
     - 207.2
     - 29.34
     - 31.74
     - 28.23
     - 139
     - 440.8
     - -4.46
     - 45.4
   * - c040
     - 67.62
     - 358.4
     - +0.62
     - -4.09
     - 20.07
     - 233.7
     - 29.32
     - 31.72
     - 25.51
     - 157
     - 504.1
     - -3.75
     - 39.7
   * - c050
     - 75.86
     - 401.6
     - +0.49
     - -3.57
     - 20.05
     - 260.4
     - 29.30
     - 31.70
     - 23.21
     - 175
     - 567.8
     - -3.26
     - 35.2
   * - space036
     - 74.90
     - 395.1
     - +0.15
     - -2.73
     - 20.41
     - 253.2
     - 29.88
     - 32.28
     - 24.58
     - 170
     - 564.7
     - -2.48
     - 35.4
   * - grouped
     - 75.47
     - 398.3
     - +0.19
     - -2.88
     - 20.35
     - 255.4
     - 29.78
     - 32.18
     - 24.30
     - 171
     - 569.0
     - -2.63
     - 35.1
   * - well0
     - 77.78
     - 414.9
     - +1.25
     - -5.43
     - 18.72
     - 266.5
     - 27.25
     - 29.65
     - 21.21
     - 179
     - 591.6
     - -5.01
     - 33.8
   * - well50
     - 87.00
     - 458.4
     - +0.02
     - -2.77
     - 21.07
     - 296.5
     - 30.88
     - 33.28
     - 21.32
     - 199
     - 649.7
     - -2.51
     - 30.8
   * - well100
     - 74.13
     - 386.5
     - -1.02
     - -1.52
     - 26.36
     - 247.3
     - 39.19
     - 41.59
     - 27.69
     - 166
     - 553.0
     - -1.36
     - 36.2
   * - grouped_c050
     - 67.29
     - 355.4
     - +0.25
     - -3.20
     - 20.41
     - 228.8
     - 29.87
     - 32.27
     - 26.98
     - 154
     - 505.6
     - -2.92
     - 39.6
   * - grouped_c045
     - 63.17
     - 333.7
     - +0.29
     - -3.40
     - 20.46
     - 215.5
     - 29.97
     - 32.37
     - 28.51
     - 145
     - 473.7
     - -3.11
     - 42.2
   * - grouped_c050_r76
     - 62.94
     - 332.3
     - +0.24
     - -3.17
     - 21.40
     - 213.8
     - 31.31
     - 33.71
     - 28.91
     - 143
     - 473.3
     - -2.89
     - 42.3

The drive current follows 1/R0 and the well fraction and hardly depends on
C. Halving the faces between A and B raises it by 0.5 uA at fast, -40 C.
RC rises with C by 82 ns/pF at tt, and the extrapolation to C = 0 leaves
35 ns (interdigitated) or 26 ns (grouped), so the tied-back coupling and
the bootstrapped rsil capacitance act like about 0.42 pF or 0.32 pF in
parallel with C at R0 = 80 kOhm. The period error stays within 1.4 % at
every point. The swing error fails the 2 % row at every point of every
candidate except well100, whose whole resistor lies over its well. The
crossing slope times the edge timing of one degree is 3.8 to 4.6 mV for
every candidate, because both scale with RC and only V_A remains.

5.4 Chosen point and its rivals at every corner
-----------------------------------------------

The chosen point (grouped_c050) and its nearest rivals were run at tt,
slow and fast at -40, 27 and 85 C (run R4). Their ranges are given below.
The shortest period is at fast, -40 C, the longest at slow, 85 C, and the
worst swing at fast.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 14 9 10 10 9 8

   * - Candidate
     - T min (ns)
     - T max (ns)
     - CCO, 4/T (MHz)
     - Periods in 20 us
     - Worst dT (%)
     - Worst swing (%)
     - With drivers (uA)
     - 1 C (ps)
   * - grouped_c050
     - 228.8
     - 505.6
     - 7.91 to 17.48
     - 39.6
     - +0.294
     - -3.539
     - 32.27
     - 154
   * - grouped_c045
     - 215.5
     - 473.7
     - 8.44 to 18.56
     - 42.2
     - +0.336
     - -3.761
     - 32.37
     - 145
   * - c050
     - 260.4
     - 567.8
     - 7.04 to 15.36
     - 35.2
     - +0.555
     - -3.944
     - 31.70
     - 175
   * - grouped
     - 255.4
     - 569.0
     - 7.03 to 15.66
     - 35.1
     - +0.230
     - -3.189
     - 32.18
     - 171
   * - signed_off
     - 287.0
     - 631.4
     - 6.34 to 13.94
     - 31.7
     - +0.459
     - -3.530
     - 31.68
     - 193

The nine points of grouped_c050 are given below (run R4).

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14 16

   * - Corner, temp
     - RC (ns)
     - T (ns)
     - dT (%)
     - swing (%)
     - I (uA)
     - slope (V/us)
   * - tt, -40 C
     - 53.40
     - 282.0
     - +0.250
     - -3.202
     - 25.72
     - 22.05
   * - tt, 27 C
     - 67.29
     - 355.4
     - +0.250
     - -3.201
     - 20.41
     - 17.50
   * - tt, 85 C
     - 79.47
     - 419.7
     - +0.250
     - -3.200
     - 17.29
     - 14.82
   * - slow, -40 C
     - 64.35
     - 339.7
     - +0.214
     - -2.921
     - 22.58
     - 18.33
   * - slow, 27 C
     - 81.09
     - 428.1
     - +0.214
     - -2.921
     - 17.92
     - 14.55
   * - slow, 85 C
     - 95.77
     - 505.6
     - +0.214
     - -2.920
     - 15.17
     - 12.32
   * - fast, -40 C
     - 43.31
     - 228.8
     - +0.294
     - -3.539
     - 29.87
     - 26.98
   * - fast, 27 C
     - 54.58
     - 288.4
     - +0.294
     - -3.538
     - 23.71
     - 21.41
   * - fast, 85 C
     - 64.46
     - 340.5
     - +0.294
     - -3.537
     - 20.08
     - 18.13

Both errors depend on the corner but not on the temperature, because the
rsil capacitance and the coupling do not change with temperature and every
resistance scales alike. They are worst at fast, where the bcs MIM is
10 % smaller against the same parasitics.

5.5 Choice
----------

The recommended values are given below.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Parameter
     - Signed off
     - Recommended
   * - R0 (68 segments, w = 0.5 um)
     - 79.95 kOhm, l = 86 um
     - unchanged
   * - C (two cap_cmim plates each)
     - 600.9 fF, 14.1 um
     - 500.3 fF, 12.86 um
   * - order of the resistor pair
     - interdigitated, 67 faces between A and B
     - grouped (AABB by unit), 33 faces
   * - space between neighbouring bodies
     - 0.18 um
     - unchanged
   * - well fraction
     - 10 of 34 units (29.4 %)
     - unchanged

R0 is held by the supply current. With the 2.4 uA of drivers that the
plan assumed, the filter draws 32.27 uA at fast, -40 C against the 33 uA
line (*Tafloc architecture*, Section 5.8). The line leaves room for R0
down to about 78 kOhm, while r72 draws 34.87 uA. The drawn chain and
replica draw more than the plan's 2.4 uA, which Section 5.9 takes into
account. A larger R0 would free current but lengthen the period
and grow the pair by about 107 um2 per kOhm (r88).

The area row of the resistor pair cannot be met at this R0. The pair stays
at 8902.6 um2 (4.7 % over the 8500 um2 line) because the grouped order
does not change its size. It would meet the line at R0 = 76.15 kOhm
(grouped_c050_r76, 8499 um2), but that point draws 33.71 uA with drivers
at fast, -40 C. The array of 0.5 pF takes 1486.6 um2 against its 2400 um2
line, so the two parts together (10389 um2) stay within their two lines
(10900 um2). The filter's bounding box is 10963 um2 because the array is
narrower than the pair.

C restores the lock time. The coupling that the tie-back adds lengthens
every period by about 27 % (*Tafloc architecture*, Section 5.1), which
left 31.7 drive periods in 20 us at slow, 85 C. The grouped order removes
half of the coupling between A and B at no cost in area or current (35.1
periods at 0.6 pF), and C = 0.5 pF brings the period range to 228.8 to
505.6 ns, 39.6 periods and a CCO range of 7.91 to 17.48 MHz against the
planned 225 to 509 ns, 40 periods and 7.8 to 17.8 MHz. The picosecond
budgets of *Tafloc architecture*, Section 5.8, which hold at the shortest
period, therefore keep their values (154 ps per degree at fast, -40 C
against 151 ps). A wider space of 0.36 um at the faces of A and B removes
about as much coupling as the grouped order but costs 1374 um2 of filter
area. C = 0.45 pF (grouped_c045) gives 42.2 periods but shortens the fast
period below the plan (215.5 ns, 145 ps per degree) and worsens the swing
error by another 0.22 %.

The well fraction stays at 29.4 %. Without the wells the swing error is
-5.9 % at fast, -40 C. At 50 % it improves by 0.45 % but the current rises
by 1.6 uA, over the 33 uA line, and at 100 % the current reaches 41.59 uA
and NW.b1 makes the pair 2.2 times as wide.

The changes reach two signed-off primitives. The resistor pair generator
needs the grouped order in arrangement.py, its netlists and the segment
check, and the pair is signed off again (DRC, LVS, named parts, resistors
bench). Its wells then cover two adjacent units, 2.72 um wide, under the
2.99 um at which the kit generates nBuLay. The centroids of A and B lie
two units apart instead of one, which doubles the ratio error from a
linear gradient, against a resistor_mismatch figure of 0.14 % (3 sigma)
and a limit of 0.5 %. The capacitor array takes plates of 12.86 um, and
its parasitics on the outputs must be lowered as in Section 5.6.

5.6 Swing error and the capacitor array
---------------------------------------

The swing error of every candidate is set mostly by the parasitics of the
capacitor array on the outputs. In the signed-off extraction the top plates
of A and B (OP and ON) couple by 6.43 fF, and they carry 5.70 fF and
3.35 fF to VSS and 0.73 fF and 0.69 fF to the drive node of their own
resistor. The coupling between OP and ON counts twice, because the two
outputs move in opposite directions. The chosen point was run with these
five terms scaled by 0.5 and by 0 (runs R3 and R4), with the results below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Output parasitics of the array
     - Worst swing (%)
     - Swing tt, 27 C (%)
     - T range (ns)
   * - as extracted, scaled to 12.86 um (grouped_c050)
     - -3.539
     - -3.201
     - 228.8 to 505.6
   * - half (grouped_c050_array50)
     - -2.139
     - -1.925
     - 227.5 to 503.0
   * - none (grouped_c050_array0)
     - -0.690
     - -0.609
     - 226.2 to 500.4

Interpolated between these runs, ppf_swing_model is met at every corner
once the five terms are below about 46 % of their scaled values, and with
0.5 % to spare below about 28 %. The grouped order contributes +0.34 % at
fast, -40 C (grouped against signed_off). A larger C helps by about 0.4 %
per 0.1 pF and lengthens the period, so it is no substitute. The filter's
own routing, which runs the four risers on Metal3 from the resistor
terminals to the array's buses, was not extracted and can only add to these
parasitics. ppf_period_model holds with margin at every candidate.

5.7 Open to the detector study
------------------------------

The detector study may revisit the following choices if the supply row
demands it.

* A longer period. C = 0.6 pF with the grouped order gives 255.4 ns and
  171 ps per degree at fast, -40 C, and 35.1 periods at slow, 85 C.
* Current taken from the filter. R0 = 88 kOhm saves 2.66 uA at fast,
  -40 C (r88 against signed_off) for 857 um2 more of filter, and
  lengthens every period by about 15 % unless C falls with it.
* The slope-matched replica. The filter's RC at tt, 27 C is 67.3 ns, of
  which R0 C is 40.0 ns. The rest is coupling and rsil capacitance that
  do not follow the MIM corners, so a replica of rsil and cmim tracks the
  filter over corners only if it carries the same share.
* The offset per degree. One degree is 154 ps of edge timing at fast,
  -40 C and 4.14 mV of OP - ON at the crossing. The second figure hardly
  depends on R0 or C (3.8 to 4.6 mV over every candidate).

5.8 Not run
-----------

No candidate was extracted. The parasitics come from the signed-off
resistor pair and capacitor array, scaled to the geometry, and they were
compared with Magic only at the signed-off point. The grouped and widened
layouts were drawn for their area and bodies only, without DRC, LVS or a
mismatch run. The filter's own extraction did not exist during runs R1 to R4, so its
routing is in none of their figures (Section 5.2 gives its effect from run
R5). The drivers were ideal, the supply was 1.2 V only, and the
crossing corners (ss with bcs, ff with wcs) were not run.

5.9 Points with the guarded array
---------------------------------

Once the guarded array and the guarded risers were drawn (Section 1),
the choice of Section 5.5 was run again on the drawn and extracted filter
rather than on parametric netlists. benches/studies/ppf_points.sh draws
each point in a copy of the repository's tracked files under
build/ppf_points/NAME with the plate side, segment length and order set in
that copy's sizing, extracts and ties back the filter as make magic bodies
does, and runs the ppf_model bench through signoff sim at all nine points.
Each point below was run on 2026-12-21 with ``benches/studies/ppf_points.sh
NAME PLATE LENGTH ORDER`` (the array of this commit, with a strip between
the two plates of B). C is the cap_cmim of one capacitor and R0 one
resistor at tt, 27 C, from the bench's drawn figures, the worst swing is
the worst over the nine points, and the filter current is drive_ua at
fast, -40 C with ideal drivers. The point g915_c114 gives the same
figures as the sign-off run of Section 3.

.. list-table::
   :header-rows: 1
   :widths: 14 12 7 7 8 8 9 9 8 7 8 8 8

   * - Point
     - Order
     - l (um)
     - Plate (um)
     - R0 (kOhm)
     - C (fF)
     - T fast -40 (ns)
     - T slow 85 (ns)
     - Periods in 20 us
     - 1 C (ps)
     - Worst swing (%)
     - Filter current (uA)
     - Filter (um2)
   * - i086_c1286
     - interdigitated
     - 86
     - 12.86
     - 79.95
     - 500.3
     - 273.0
     - 592.5
     - 33.8
     - 183
     - -1.493
     - 29.57
     - 11695
   * - g086_c1286
     - grouped
     - 86
     - 12.86
     - 79.95
     - 500.3
     - 241.5
     - 530.5
     - 37.7
     - 162
     - -1.141
     - 30.15
     - 11695
   * - g086_c124
     - grouped
     - 86
     - 12.4
     - 79.95
     - 465.2
     - 231.6
     - 507.0
     - 39.4
     - 155
     - -1.199
     - 30.19
     - 11649
   * - g086_c122
     - grouped
     - 86
     - 12.2
     - 79.95
     - 450.4
     - 227.8
     - 497.9
     - 40.2
     - 153
     - -1.234
     - 30.21
     - 11630
   * - g915_c120
     - grouped
     - 91.5
     - 12
     - 84.98
     - 435.8
     - 244.4
     - 532.2
     - 37.6
     - 164
     - -1.327
     - 28.47
     - 12152
   * - g915_c118
     - grouped
     - 91.5
     - 11.8
     - 84.98
     - 421.5
     - 240.5
     - 522.8
     - 38.3
     - 161
     - -1.365
     - 28.49
     - 12132
   * - g915_c114
     - grouped
     - 91.5
     - 11.4
     - 84.98
     - 393.5
     - 232.9
     - 504.6
     - 39.6
     - 156
     - -1.447
     - 28.51
     - 12093

Guarding the array and the risers alone took the worst swing error of
the interdigitated point at 0.5 pF from -3.94 % in the study's model
(c050, Section 5.4) to -1.493 % (i086_c1286), and the grouped order took
it to -1.141 % (g086_c1286) and shortened every period by 10 to 12 %.
Each 10 fF less of C costs 0.02 to 0.03 % of swing, so the swing row is met with
room at every point of the table, and the sizes are set by the period and
the current.

The period range is set by C. At R0 = 80 kOhm, 12.4 um plates put the
slow, 85 C period at 507.0 ns, within the 510 ns that keeps some 39
periods in 20 us (*Tafloc architecture*, Section 5.8). The current then
decides R0. The filter draws 30.19 uA at fast, -40 C there, against
29.13 uA for the first layout. The guards and sheets on the drive nodes
add 0.44 uA (i086_c1286 against the first layout) and the grouped order
0.58 uA (g086_c1286 against i086_c1286). The drive chain and replica drew
3.40 uA on top at the first layout's 287.5 ns, and their switching current
grows with the drive frequency, to 4.13 uA at 232.9 ns in the sign-off
run. Filter, chain and replica would then take about 34.3 uA against the
33 uA line. R0 = 85 kOhm (91.5 um segments) brings the filter to
28.51 uA, and 11.4 um plates bring the slow, 85 C period back to 504.6 ns.
The drive bench of the sign-off run gives 32.64 uA for the three blocks at
fast, -40 C.

5.10 Choice
-----------

The signed-off filter takes the point g915_c114: R0 = 84.98 kOhm in 68
segments of 91.5 um in the grouped order, C = 393.5 fF in two plates of
11.4 um per capacitor, guarded, and the well fraction of 29.4 %. Its
period range of 232.9 to 504.6 ns holds 39.6 drive periods in 20 us at
slow, 85 C, one degree is 156 ps of edge timing at fast, -40 C against the
151 ps of the plan, the worst swing error is -1.447 % and the worst period
error +0.281 %.

The larger R0 costs area. The resistor pair grows to 9438.1 um2 and the
filter to 12093 um2, against 8902.6 and 11085 um2 for the first layout and
10900 um2 for the two floorplan lines. The bodies alone take 8462 um2, so
resistor_pair_area stays out of reach. The area of the whole sensor is
judged by the locked row area (at most 20000 um2), which needs the whole
layout.

A shorter period with less current in the drivers would need a lighter
chain and replica (*Drive chain, Q-path replica and logic cells*,
Section 5.4), and R0 above 85 kOhm would lengthen the period further and
cost about 107 um2 per kOhm. The detector study may revisit the point with
these figures.

6 Open items
============

The items below are open after this release of the filter.

* ON loses 0.37 to 0.39 % more swing than OP at every point (Section 3),
  and the cause was not split further. The worst figure keeps 0.553 % to
  the limit.
* The crossing corners (ss with bcs at -40 C, ff with wcs at 85 C and
  1.08 V) were not run on the filter, and no mismatch run was made of it.
* resistor_pair_area stays out of reach (9438.1 um2 at R0 = 85 kOhm
  against 8500 um2), and the filter is 12093 um2 against 10900 um2 for
  its two floorplan lines (Section 5.10).
* The capacitance that the tie-back step attaches to signal nets has no
  hand value within 5 % (Section 2).
* No automatic check compares the bulk of each segment in the filter
  (Section 1).
* The output capacitance of the guarded layout is given by net only
  (Section 3.2). The study that splits it by drawn piece works on the
  first layout only.
