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

The output-end 20 segments (10 of 34 units, 29.4 %) of each resistor lie
over an n-well that is tied to the drive node that the same half's
capacitor returns to (WA to DN, WB to DP). Their capacitance to the well
then adds to C instead of loading the output (*Tafloc architecture*,
Section 5.2). The bottom plates of the capacitors (Metal5) are on the drive
nodes and the top plates (TopMetal1) on the outputs, because the bottom
plate carries the larger parasitic to the substrate and a drive node is
driven hard while an output is not.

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
       capacitor B, well of resistor B
   * - DN
     - Metal3
     - drive node of half N (input of resistor B), bottom plate of
       capacitor A, well of resistor A
   * - OP
     - Metal3
     - output of half P, top plate of capacitor A
   * - ON
     - Metal3
     - output of half N, top plate of capacitor B
   * - VSS
     - Metal1
     - substrate, both guard rings and the dummies

The parts and sizes of the signed-off cell are given below. The filter's
sizing entry names its resistor and capacitor cells (resistor_pair and
capacitor_array), so that a change of R0 or C in a primitive reaches the
filter.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - resistors
     - subcell polyphase_filter_resistors, drawn as resistor_pair: rsil,
       w = 0.5 um, 68 segments of 86 um per resistor, interdigitated, one
       dummy per side, 79.95 kOhm at 27 C typical (*Tafloc primitives*,
       Section 5)
   * - capacitors
     - subcell polyphase_filter_capacitors, drawn as capacitor_array: two
       plates of 14.1 x 14.1 um per capacitor in the order ABBA with strip
       dummies, 600.9 fF per capacitor (*Tafloc primitives*, Section 6)
   * - placement
     - resistor pair unrotated at the origin, the array centred above it
       with the two guard rings abutting, so that VSS joins directly
   * - routing
     - Metal3 risers over the ring sides (ON and DP on the left, DN and OP
       on the right), each ending in a via stack on its capacitor bus
   * - bounding box
     - 97.36 x 113.86 um, 11085 um2 (polyphase_filter.area_um2 of the
       sign-off run named below), against 10900 um2 for the two lines of
       the floorplan (resistors 8500 um2, capacitors 2400 um2)
   * - named parts
     - resistors, capacitors (make check-parts)

DRC, LVS and extraction of the cell pass in signoff/thermal_sensor.toml
(LVS: 140 devices and 5 ports) in the sign-off run of ``make test`` on a
clean clone (signoff 1.6c, 2026-12-21).
LVS compares resistors after series merging and never their bulk
terminal, so the wells were compared by reading Magic's netlist
(build/magic/polyphase_filter.spice): the last 20 segments of the chain
from DP to OP have their bulk on DN, those of the chain from DN to ON on
DP, and the rest on VSS. No automatic check holds this for the filter
yet, because make check-resistors reads resistor-pair cells only.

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
on this commit).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Cell
     - Kept (fF)
     - Dropped (fF)
     - Floating bodies
   * - polyphase_filter
     - 1024.4
     - 720.5
     - 138
   * - resistor_pair
     - 944.8
     - 719.8
     - 138

On resistor_pair the attached capacitance was compared with the hand
value of the kit's Magic rule for poly sidewalls (11.722 aF/um over the
space less 0.023 um, times the facing length) by tests/test_tie_back.py.
Every group lies 1.88 % below the hand value, within the 5 % of the test:
430.2 fF by hand and 422.1 fF attached between A and B (67 faces),
218.3 and 214.2 fF within each resistor (34 faces) and 12.8 and 12.6 fF
from the end bodies to the dummies. The capacitance to signal nets, 11.9 fF
per resistor, is mostly the fringe from a body of one resistor to the well
of the other beside it (0.364 fF per body). The full sideoverlap
coefficient over the facing length gives ten times that, because Magic
shields the fringe with distance in a way this project has not modelled,
so this group has no hand value within 5 % and stays a listed miss of the
test (marked xfail).

The coupling lengthens every period. The ppf_model bench was run on Magic's
netlist without the bodies (signoff sim with -D tied_polyphase_filter=)
and on the tied-back netlist, at every corner and temperature, on
2026-12-21 (``signoff sim signoff/thermal_sensor.toml ppf_model -j 3``
with and without that option). The lock period rose by 25.5 % at tt,
27 C (356.6 to 447.5 ns), by 27.4 % at fast, -40 C (226.8 to 289.0 ns) and
by 23.8 % at slow, 85 C (512.9 to 635.2 ns). This is the 27 % of the first
probe (*Tafloc architecture*, Section 5.1), which had dropped the
body-to-bulk capacitance in the same way. The swing error grew from
-2.90 % to -3.83 % at tt, 27 C.

3 Figures against eq. (5)
=========================

The ppf_model bench (benches/ppf_model.py) finds RC from the frequency at
which the phase of (OP - ON)/(DP - DN) is -90 degrees. It then drives DP
and DN from ideal sources with edges of T/10000, starts OP and ON in the
periodic steady state of eq. (5), settles two periods and searches the
period at which the rising zero of OP - ON sits at T/4. period_error_pct
compares that period with 4RC ln(2+sqrt3), and swing_error_pct the larger
single-ended swing of OP and ON with (1+sqrt3) V_A. drive_ua is the mean
current that the sources draw while each is high. On an ideal lumped
filter of 80 kOhm and 0.6 pF the bench gives RC, the period and the swing
within 0.1 % of the closed forms (tests/test_ppf_bench.py).

The figures of the tied-back filter are given below (the signoff sim runs
of Section 2; make test runs the same bench in signoff).

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 14 14 14 14

   * - Corner, temp
     - RC (ns)
     - T (ns)
     - Period error (%)
     - Swing OP (%)
     - Swing ON (%)
     - Drive (uA)
   * - tt, -40 C
     - 67.12
     - 355.1
     - +0.441
     - -3.49
     - -3.83
     - 25.12
   * - tt, 27 C
     - 84.58
     - 447.5
     - +0.440
     - -3.49
     - -3.83
     - 19.94
   * - tt, 85 C
     - 99.89
     - 528.5
     - +0.440
     - -3.49
     - -3.83
     - 16.88
   * - slow, -40 C
     - 80.70
     - 426.8
     - +0.392
     - -3.19
     - -3.50
     - 22.08
   * - slow, 27 C
     - 101.70
     - 537.8
     - +0.392
     - -3.19
     - -3.50
     - 17.52
   * - slow, 85 C
     - 120.10
     - 635.2
     - +0.392
     - -3.19
     - -3.50
     - 14.84
   * - fast, -40 C
     - 54.58
     - 289.0
     - +0.497
     - -3.86
     - -4.23
     - 29.13
   * - fast, 27 C
     - 68.78
     - 364.1
     - +0.497
     - -3.86
     - -4.23
     - 23.12
   * - fast, 85 C
     - 81.23
     - 430.0
     - +0.497
     - -3.86
     - -4.23
     - 19.58

ppf_period_model (within 2 %) is met at every point with a worst figure of
+0.497 %. ppf_swing_model (within 2 %) is missed at every point and stands
on signoff/pending with these figures. The swing is lost to the output
parasitics of the capacitor array and the routing (in Magic's netlist OP
carries 8.65 fF to VSS, 6.43 fF to ON, which counts twice because ON moves
the other way, and 0.73 fF to DP, against 9.14 fF to DN that adds to C).
ON loses 0.35 % more than OP, because its riser runs the full height of
the cell. Section 5.6 gives what the filter study found for the remedy.

The RC product of Magic's netlist without the bodies was compared with a
hand calculation by tests/test_ppf_hand.py. The hand value takes the kit's
rsil sheet resistance, TC1, TC2, contact resistance and bulk capacitance,
the cmim area and perimeter capacitance, the drawn segments and wells and
the wiring capacitance of Magic's netlist, and solves the -90 degree point
of the two halves in numpy. It gives 67.52 ns against the bench's 67.70 ns
at tt, 27 C (-0.26 %), and 53.59 against 53.72 ns at -40 C, within the
3 % of the test. Without the wiring the hand value is 4.0 % lower, and a
doubled sheet resistance, the wells at the input end or the well part on
VSS move it by +98 %, -7.4 % and -9.1 %. The eq. (3) to (5) functions of
tafloc/models/ppf.py are held against a numerical solution of the lumped
network by tests/test_ppf_model.py.

4 Frequency plan
================

The frequency plan of *Tafloc architecture*, Section 5.1, is restated
below for the signed-off filter with its bodies tied back (Section 3) and
for the point that the filter study chose (Section 5.5), which is not drawn
yet.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - Plan
     - Signed-off filter
     - Study's choice
   * - R0 at 27 C typical
     - 80 kOhm
     - 79.95 kOhm
     - 79.95 kOhm
   * - C
     - 0.6 pF
     - 600.9 fF
     - 500.3 fF
   * - order of the resistor pair
     - interdigitated
     - interdigitated
     - grouped (AABB by unit)
   * - lock period at tt, 27 C
     - 354 ns
     - 447.5 ns
     - 355.4 ns
   * - lock period range (fast, -40 C to slow, 85 C)
     - 225 to 509 ns
     - 289.0 to 635.2 ns
     - 228.8 to 505.6 ns
   * - CCO range (4/T)
     - 7.8 to 17.8 MHz
     - 6.30 to 13.84 MHz
     - 7.91 to 17.48 MHz
   * - drive periods in 20 us at slow, 85 C
     - about 40
     - 31.5
     - 39.6
   * - filter current at fast, -40 C (ideal drivers)
     - 33 uA with drivers
     - 29.13 uA
     - 29.87 uA
   * - edge timing of one degree at fast, -40 C
     - 151 ps
     - 194 ps
     - 154 ps
   * - worst swing error
     - within 2 %
     - -4.23 %
     - -3.54 % (model of Section 5)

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

The recommended point keeps R0 at 80 kOhm and the well fraction at
29.4 %, lowers C to 0.5 pF and draws the resistor pair in a grouped order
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
The drawn cell build/gds/polyphase_filter.gds measures 11085.4 um2, the
same as signed_off. At 100 % every unit of A faces a well of B, so NW.b1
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

R0 is held by the supply current. With drivers the filter draws
32.27 uA at fast, -40 C against the 33 uA line (*Tafloc architecture*,
Section 5.8). The line leaves room for R0 down to about 78 kOhm, while
r72 draws 34.87 uA. A larger R0 would free current but lengthen the period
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

6 Open items
============

The items below are open after this release of the filter.

* ppf_swing_model is missed by 1.5 to 2.2 % at every corner (Section 3)
  and stands on signoff/pending. The filter study finds it met once the
  output parasitics of the capacitor array fall below about half.
  Most of the coupling between OP and ON is not between the plates but
  between each plate and the other capacitor's TopMetal1 bus, which runs
  the whole row beside it. Three probes changed the array's generator in
  a scratch copy (keywords not committed) and ran the filter through
  make's layout, Magic and tie-back steps and ``signoff sim
  signoff/thermal_sensor.toml ppf_model --corner fast,tt --at temp=-40``
  on 2026-12-21. Moving both buses 3 um further from the plates cut the
  coupling from 6.43 to 3.69 fF and the worst swing error at fast, -40 C
  from -4.23 to -3.68 %. Adding 3 um between the plates of A and B as well
  gave 2.64 fF and -3.43 %. Adding the 3 um between the plates alone gave
  5.38 fF and -3.98 %. The outputs' capacitance to VSS (10.8 fF on OP and
  12.0 fF on ON in the combined probe) then dominates. It comes from the
  dummy strips beside the plates of A and from the Metal3 risers, of which
  ON's runs the full height of the cell, so shields under the risers on
  the drive node of the same half and dummies on the bottom-plate net of
  their neighbour are the next changes to try.
* The study's choice (C = 0.5 pF, grouped order) is not drawn. The
  signed-off filter keeps 0.6 pF and the interdigitated order, so its
  longest period leaves 31.5 drive periods in 20 us at slow, 85 C.
* resistor_pair_area stays out of reach at R0 = 80 kOhm (8902.6 um2
  against 8500 um2), which the study confirms (Section 5.5).
* The capacitance that the tie-back step attaches to signal nets has no
  hand value within 5 % (Section 2).
* No automatic check compares the bulk of each segment in the filter.
