=============================================
Drive chain, Q-path replica and logic cells
=============================================

1 Design
========

drive_chain drives the two drive nodes of polyphase_filter from the
divider's P and its complement PB. Each drive node has a chain of four lv
inverters of 1, 3, 6 and 16 fingers (1 um NMOS and 2 um PMOS fingers,
l = 0.13 um), so that DP follows P and DN follows PB. The chain's delay sits
in the P path only, and every delay between the P edge and the detected
crossing moves the lock period by 4.62 times its size (*Tafloc
architecture*, Section 5.3). Q therefore reaches the detector through
q_path_replica, which is the same chain of the same inverter cells with a
final stage of one finger driving a cap_cmim of 7.05 x 7.05 um.

Each drive node carries the current of both filter halves, so the final
stage's on-resistance adds to R about twice and moves the crossing later
(*Design review of the plan*, finding 2). The term falls as the supply
rises, by 28.4 ps from 1.08 to 1.32 V at fast, -40 C with a final
stage of 16 fingers (Section 4). A final stage of 64 fingers would bring it
to 7 ps but would take the filter and drivers to 35.5 uA against the
budget line of 33 uA at fast, -40 C. The replica takes the other way. Its
one-finger final stage has sixteen times the on-resistance of the chain's
and drives a cap_cmim, whose value follows the filter's cap_cmim over the
cap corners, so that the replica's delay falls with the supply as much as
the chain's delay and the on-resistance term together. The first three
stages are those of the chain, because the early stages carry most of the
chain's own supply dependence.

The replica's edge and the filter's crossing then move together to within
the budget line of 10 ps (*Tafloc architecture*, Section 5.8), which the
project's row drive_skew_supply holds at every corner and temperature.

2 Ports
=======

The ports of drive_chain are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Metal
     - Function
   * - P
     - Metal1
     - input of the chain to DP, the divider's in-phase clock
   * - PB
     - Metal1
     - input of the chain to DN, the complement of P
   * - DP
     - Metal2
     - drive node of half P of the filter
   * - DN
     - Metal2
     - drive node of half N of the filter
   * - VDD
     - Metal1
     - supply, the shared rail between the two rows
   * - VSS
     - Metal1
     - ground, both outer rails, joined at the left edge

The ports of q_path_replica are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Metal
     - Function
   * - Q
     - Metal1
     - quadrature clock from the divider
   * - QD
     - Metal2
     - Q delayed like DP, to the detector's sampling edge
   * - VDD
     - Metal1
     - supply
   * - VSS
     - Metal1
     - ground and the top plate of the load

3 Sizes and area
================

The drawn cells are listed below. Widths and heights are those of the
bounding box of build/gds, which signoff takes for the area.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Cell
     - Devices
     - Outline
   * - drive_chain
     - two rows of inverters of 1, 3, 6 and 16 fingers, the upper row
       mirrored onto the lower row's VDD rail
     - 16.94 x 11.61 um, 196.7 um2
   * - q_path_replica
     - one row of inverters of 1, 3, 6 and 1 fingers, cap_cmim of 7.05 x
       7.05 um right of it, bottom plate (Metal5) on QD and top plate
       (TopMetal1) on VSS, 75.7 fF at 27 C typical
     - 18.64 x 8.25 um, 153.8 um2
   * - drive_chain_x48
     - generator variant, stages 1, 4, 16 and 48
     - 38.87 x 11.61 um, 451.3 um2
   * - q_path_replica_x48
     - generator variant, stages 1, 4, 16 and 48, cap_cmim of 10 x 10 um
     - 51.17 x 11.20 um, 573.1 um2

The two signed-off cells take 350.5 um2 against the 400 um2 of the
floorplan line for the drivers and their replica. DRC, LVS and extraction
of all four cells pass in signoff/thermal_sensor.toml in the sign-off run of
``make test`` on a clean clone (Section 8).

4 Figures
=========

The drive bench (benches/drive.sp, figures by benches/drive_edges.py) runs
three copies of the extracted drive_chain, the tied-back polyphase_filter
and the extracted q_path_replica in one transient, on 1.08 V, 1.32 V and the
corner's 1.2 V. Each copy has its own ideal P, PB and Q of 50 ps edges, Q a
quarter period after P. A fourth filter on ideal sources gives RC from the
-90 degree frequency of OP - ON, and all copies run at eq. (5)'s lock
period 4RC ln(2+sqrt3). Two periods settle, and the third is measured.
Every edge is taken at half its copy's supply and the crossing where OP - ON
rises through zero.

The figures below come from the drive bench of ``signoff run -v
signoff/thermal_sensor.toml`` on 2026-12-21, on the cells of this release
and the guarded filter (*Poly-phase filter*, Section 1). skew is the time from the replica's rising output edge to
the crossing, and a change is the value at 1.32 V less the value at
1.08 V. The row drive_skew_supply holds
the skew change within -10 to 10 ps, and drive_current the supply current
of filter, chain and replica within 33 uA at fast, -40 C. Times are in ps
and currents in uA.

.. list-table::
   :header-rows: 1
   :widths: 12 8 10 10 10 10 10 10 10 10

   * - Corner
     - Temp (C)
     - Period (ns)
     - Chain
     - Replica
     - Skew
     - Skew change
     - Cross change
     - Resistance change
     - Current
   * - tt
     - -40
     - 283.3
     - 145.4
     - 223.1
     - 191.1
     - -3.63
     - -96.3
     - -32.1
     - 27.92
   * - tt
     - 27
     - 357.0
     - 147.5
     - 231.0
     - 236.9
     - -3.25
     - -90.2
     - -31.8
     - 22.16
   * - tt
     - 85
     - 421.7
     - 150.2
     - 236.5
     - 262.7
     - -5.00
     - -86.0
     - -31.7
     - 18.81
   * - slow
     - -40
     - 338.3
     - 175.1
     - 284.9
     - 180.9
     - 4.56
     - -130.0
     - -43.5
     - 24.36
   * - slow
     - 27
     - 426.3
     - 179.4
     - 298.9
     - 226.6
     - 4.77
     - -123.1
     - -43.5
     - 19.33
   * - slow
     - 85
     - 503.5
     - 183.5
     - 307.1
     - 253.6
     - 2.34
     - -117.5
     - -43.1
     - 16.37
   * - fast
     - -40
     - 232.3
     - 120.5
     - 171.3
     - 181.7
     - -6.12
     - -70.1
     - -23.0
     - 32.64
   * - fast
     - 27
     - 292.7
     - 122.2
     - 176.4
     - 225.3
     - -6.00
     - -65.8
     - -22.8
     - 25.94
   * - fast
     - 85
     - 345.6
     - 124.8
     - 180.1
     - 269.6
     - -7.08
     - -63.2
     - -22.8
     - 22.23

The crossing moves earlier by 63.2 to 130.0 ps from 1.08 to 1.32 V when
it is taken from P (cross change), of which the DP edge carries 40.3 to
86.5 ps and the on-resistance term the rest, 22.8 to 43.5 ps (resistance
change). The replica's edge moves with it, and what is left stays within
-7.08 to 4.77 ps, at fast, 85 C and slow, 27 C. Filter, chain and replica
draw 32.64 uA at fast, -40 C.

The skew itself is 180.9 to 269.6 ps. It holds the filter's own offset from
eq. (5) (the lock period of the tied-back filter is 0.2 to 0.3 % above
4RC ln(2+sqrt3), *Poly-phase filter*, Section 3) and the difference of the
chain's delay and on-resistance term from the replica's delay. Its change
with temperature enters the temperature characteristic and belongs to the
accuracy rows, which need the detector and the loop.

5 Sizing study
==============

5.1 Method
----------

benches/studies/drive_study.py drives the tied-back filter
(build/bodies/polyphase_filter.spice) from schematic chains of lv inverters
with 2 um NMOS fingers, at eq. (5)'s lock period, on 1.08, 1.2 and 1.32 V
in one transient with reltol = 1e-5 and a largest step of 200 ps (50 ps for
the bare chains; bare_16 gave the same crossing change to 0.01 ps at both).
Replica variants of one candidate share its chain and filter in the same
transient, each with an ideal capacitor as load. The runs of this section
were made on 2026-12-21 with ``python3 benches/studies/drive_study.py
--corners fast,slow --temps=-40,85`` and the names given. The bare chains
ran at fast, -40 C only, and w32_a and w32_b at three of the four points,
because their runs at slow, 85 C were stopped.

5.2 Final stage
---------------

Bare chains without a replica, at fast, -40 C (period 287.5 ns), are listed
below. The on-resistance part is the crossing change less the DP edge
change, and the current is that of filter and chains at 1.2 V.

.. list-table::
   :header-rows: 1
   :widths: 16 20 16 16 16 16

   * - Candidate
     - Stages (um NMOS)
     - Crossing change (ps)
     - DP edge change (ps)
     - On-resistance part (ps)
     - Current (uA)
   * - bare_4
     - 0.5, 1, 2, 4
     - -166.7
     - -58.4
     - -108.3
     - 30.63
   * - bare_16
     - 0.5, 1.5, 5, 16
     - -86.2
     - -59.4
     - -26.8
     - 31.71
   * - bare_64
     - 1, 4, 16, 64
     - -67.2
     - -60.2
     - -7.0
     - 35.54

The on-resistance part falls as the inverse of the final width, and the
current rises by about 0.08 uA per um of final NMOS width. The filter alone
draws 29.1 uA there, so a final stage much beyond 16 um leaves no room for
the replica under the 33 uA line. The DP edge change of about -60 ps is
set by the early stages and is what the replica must follow first.

5.3 Replica
-----------

With a final stage of 32 um (w32_a and w32_b, replica of stages 1, 3, 10
and 4 um with 50 and 150 fF) the skew change was -19.8 and -9.2 ps at fast,
-40 C, -35.4 and -14.4 ps at slow, -40 C and -18.6 and -8.9 ps at fast,
85 C. A heavier replica load makes its delay fall faster with the supply,
by about 0.1 ps per fF at fast and 0.2 ps per fF at slow for a final stage
of 4 um. The skew change of the replicas of the 16 um chain (w16_multi) and
a 20 um chain (w20_multi) is listed below in ps, with the replica's supply
current at fast, -40 C and 1.2 V.

.. list-table::
   :header-rows: 1
   :widths: 10 20 12 12 12 12 12 10

   * - Label
     - Replica (um NMOS, fF)
     - fast, -40 C
     - fast, 85 C
     - slow, -40 C
     - slow, 85 C
     - Spread
     - uA
   * - 16 a
     - 1, 3, 6, 1; 85
     - -3.74
     - -5.59
     - -1.49
     - -4.67
     - 4.10
     - 0.72
   * - 16 b
     - 1, 3, 6, 2; 170
     - -2.58
     - -4.36
     - -0.02
     - -3.17
     - 4.34
     - 1.12
   * - 16 c
     - 1, 3, 6, 3; 250
     - -3.19
     - -5.06
     - -1.45
     - -4.58
     - 3.61
     - 1.49
   * - 16 d
     - 1, 3, 6, 4; 330
     - -2.65
     - -4.48
     - -0.83
     - -4.00
     - 3.65
     - 1.86
   * - 16 e
     - 1, 2, 4, 2; 170
     - -4.24
     - -5.63
     - -2.37
     - -4.82
     - 3.26
     - 1.04
   * - 16 f
     - 1, 3, 3, 2; 170
     - -4.98
     - -6.40
     - -4.61
     - -7.17
     - 2.56
     - 1.02
   * - 16 g
     - 1, 3, 6, 2; 120
     - -12.94
     - -13.80
     - -20.64
     - -22.06
     - 9.12
     - 0.91
   * - 16 h
     - 1, 3, 6, 6; 400
     - -7.92
     - -9.31
     - -11.92
     - -14.26
     - 6.34
     - 2.23
   * - 20 a
     - 1, 3, 7, 1; 70
     - -4.61
     - -5.70
     - -3.88
     - -5.95
     - 2.07
     - 0.68
   * - 20 b
     - 1, 3, 7, 2; 140
     - -3.60
     - -4.65
     - -2.55
     - -4.70
     - 2.15
     - 1.02
   * - 20 c
     - 1, 3, 7, 3; 210
     - -3.52
     - -4.65
     - -2.63
     - -4.87
     - 2.24
     - 1.34
   * - 20 d
     - 1, 3, 7, 5; 300
     - -6.28
     - -7.08
     - -8.60
     - -10.14
     - 3.86
     - 1.80

A replica whose final stage has 1/16 of the chain's width and about 90 fF
matches the chain at the least current. The schematic study does not hold
the cells' own parasitics or the cap_cmim's corner spread (plus and minus
10 % at cap_wcs and cap_bcs), so the drawn chain and replica were run
against replica variants in benches/studies/replica_study.py: every copy of
its deck holds the extracted drive_chain, polyphase_filter and
q_path_replica (then 7.5 x 7.5 um), the drawn replica with an extra ideal
capacitor on QD, and schematic replicas with cap_cmim loads, at all nine
points (``python3 benches/studies/replica_study.py``, 2026-12-21). The skew
changes in ps are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 9 9 9 9 9 9

   * - Replica
     - fast -40
     - fast 27
     - fast 85
     - slow -40
     - slow 27
     - slow 85
     - tt -40
     - tt 27
     - tt 85
   * - drawn, 7.5 um
     - -7.34
     - -7.12
     - -8.58
     - 3.41
     - 3.99
     - 0.29
     - -5.04
     - -4.58
     - -6.59
   * - drawn and 4 fF
     - -5.82
     - -5.53
     - -6.97
     - 6.54
     - 7.00
     - 3.58
     - -2.80
     - -2.53
     - -4.43
   * - drawn less 4 fF
     - -8.97
     - -8.72
     - -10.20
     - 0.11
     - 0.74
     - -2.52
     - -7.32
     - -6.79
     - -8.86
   * - 1, 3, 6, 2; 10.6 um
     - -7.02
     - -6.89
     - -8.28
     - 1.52
     - 1.91
     - -1.63
     - -5.46
     - -5.21
     - -7.12
   * - 1, 3, 3, 2; 10.6 um
     - -9.05
     - -8.94
     - -10.31
     - -2.65
     - -2.13
     - -5.00
     - -8.34
     - -7.97
     - -9.84
   * - 1, 3, 6, 3; 13 um
     - -6.31
     - -6.19
     - -7.53
     - 2.74
     - 3.09
     - -0.56
     - -4.48
     - -4.37
     - -6.23

On the drawn cells the slow corner sits 10 to 14 ps above the fast corner,
against about 2 to 4 ps in the schematic study. The cap_cmim follows the
cap corner, 10 % below typical at cap_bcs and 10 % above at cap_wcs, while
the study's ideal capacitor did not, and the replica's skew change moves by
about 0.4 ps per fF at fast and 0.8 ps per fF at slow. The chain's own DP
edge change agrees with the study's within 1.4 ps at fast, -40 C and
0.6 ps at slow, 85 C. Every replica of these runs leaves a spread of 8 to 14 ps over the
nine points once its load is set to centre it, so the load of the drawn
replica was only centred, to 7.65 um (about 3.4 fF more than 7.5 um).

The first replica study ran without reltol = 1e-5 reaching the transient,
because ngspice's reset after alterparam restores the deck's options. Its
figures differed from the later run by up to 11 ps at a point, so the
drive bench sets reltol after its reset, and none of those figures is used.

5.4 Choice
----------

The chain keeps stages of 1, 3, 6 and 16 fingers and the replica stages of
1, 3, 6 and 1 with a cap_cmim of 7.65 um, the choice for the first layout
of the filter (Section 5.5 sets the load again for the guarded filter). Filter, chain and replica draw
32.53 uA at fast, -40 C, within the 33 uA line, and the skew change
stays within -7.47 to 6.68 ps. A wider final stage would shrink the term
that the replica must follow and with it the spread, and a replica whose
final stage works into a resistor, in the triode region like the chain's,
would follow the on-resistance term over corners, but the first costs about
0.08 uA per um of width against a margin of 0.47 uA and the second adds a
fixed delay of about 1 ns in the Q path. Neither was simulated.

5.5 Replica for the guarded filter
----------------------------------

The guarded filter (*Poly-phase filter*, Section 1) has 85.0 kOhm
resistors and 393.5 fF capacitors against 79.95 kOhm and 600.9 fF, so its
crossing moves less with the supply: the on-resistance term fell by about
20 % at every corner (22.9 against 28.4 ps at fast, -40 C, 43.5 against
54.7 ps at slow, -40 C). With the replica of 7.65 um the skew change rose
to -2.28 to 17.24 ps in a drive bench run on that filter (``signoff sim
signoff/thermal_sensor.toml drive`` with -D tied_polyphase_filter naming
the filter's tied-back netlist, 2026-12-21, before the strip between the
two plates of capacitor B was drawn, which adds about 1.3 fF to each of
B's plates), missing the 10 ps line at all three slow points. The change had moved up by about 5.5 ps at fast
and 10.5 ps at slow, the ratio of 0.4 to 0.8 ps per fF of replica load in
Section 5.3, so taking about 13.5 fF off the load restores the spread of
the first filter. The replica's cap_cmim is therefore 7.05 um (75.7 fF
against 89.0 fF). The figures of Section 4 come from that replica and the
guarded filter.

6 Early supply run
==================

The early supply run takes the drive bench at fast, -40 C from the run of
Section 4 and converts its supply figures to degrees at that point's lock
period (``python3 benches/studies/early_supply.py --from
build/signoff/thermal_sensor``, 2026-12-21). One degree is 0.31 % of T in
the period, which is 0.0031 T / 4.62 of edge timing, 155.9 ps at
T = 232.26 ns. The results over 1.08 to 1.32 V are listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - Movement of the crossing
     - Edge timing (ps)
     - Sensitivity (C/V)
   * - from P, without the replica
     - -70.12
     - -1.874
   * - from QD, with the replica
     - -6.12
     - -0.164
   * - on-resistance term alone (crossing less DP edge)
     - -22.96
     - -0.614

Without the replica the chain alone would take 1.9 C/V, against the 1.44
C/V of the planning probe (*Design review of the plan*, finding 1). The
on-resistance term alone is 0.61 C/V, six times its line of 0.1 C/V in the
supply budget, because the final stage has 16 um where the plan asked for
10 to 30 times 4 um. The replica follows it together with the chain's
delay, so that chain, on-resistance term and replica come to 0.164 C/V
(6.12 ps), within the 10 ps line that the budget gives the chain against
its replica alone. On the first layout of the filter (lock period
287.47 ns, one degree 192.9 ps) the same run gave -75.15 ps, -6.25 ps and
-28.40 ps.

The same script runs the extracted filter of that run from ideal sources
(benches/ppf_model.py's transient) at 1.08 and 1.32 V and the same period,
and adds the chain's measured DP edge change.
The filter's crossing moved by -0.01 ps on ideal sources, which with the
chain's DP edge change of -47.16 ps predicts -47.17 ps, against the drive
bench's -70.12 ps. The difference of -22.95 ps is the on-resistance term,
which the bench gives as -22.96 ps, so the two simulations agree to
0.01 ps once it is counted.

The detector's part of this run, its own delay against its replica and the
Q-path timing of its sampling edge, comes with the detector and stays on
signoff/pending (thermal_sensor:lvs:zero_crossing_detector).

7 Logic cells
=============

The lv logic cells are drawn by tafloc/layout/logic.py from the kit's
SG13_dev nmos and pmos PCells. Every cell sits on a row of 5.94 um between
a VSS rail over a ptap strip and a VDD rail over an ntap strip in an n-well,
and cells of one finger width abut at any strength on shared rails, well
and implants. The strength is the number of fingers of each device. The
signed-off cells are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 18 36 26

   * - Cell
     - Ports
     - Devices
     - Outline
   * - inverter
     - A Y VDD VSS
     - NMOS 1 um, PMOS 2 um, l = 0.13 um, strength 1
     - 1.43 x 5.94 um, 8.49 um2
   * - inverter_x4
     - A Y VDD VSS
     - four fingers of each
     - 2.96 x 5.94 um, 17.58 um2
   * - transmission_gate
     - A B C CB VDD VSS
     - NMOS 1 um (gate C) and PMOS 2 um (gate CB) between A and B
     - 1.43 x 5.94 um, 8.49 um2

A, C and CB are on the Metal1 gate bars, Y, A and B of the transmission
gate on Metal2, and the rails on Metal1. The flip-flop follows with the
divider.

8 Sign-off and open items
=========================

DRC, LVS and extraction of inverter, inverter_x4, transmission_gate,
drive_chain, drive_chain_x48, q_path_replica and q_path_replica_x48 pass in
signoff/thermal_sensor.toml (LVS: 16 devices and 6 ports for each drive
chain, 9 devices and 4 ports for each replica), and the rows
drive_skew_supply and drive_current are met, in ``signoff run -v
signoff/thermal_sensor.toml`` with the guarded filter (2026-12-21), as in
make test. The named-part check finds
the tap strips of every logic cell, both rows of each drive chain and the
row and load of each replica.

The items below are open after this release of the drivers.

* The skew change spreads over 11.9 ps across the nine points, so the
  margin to the 10 ps line is 2.92 ps at its worst point (fast, 85 C).
  The current keeps 0.36 uA to the 33 uA line, and the filter's shorter
  period raised the chain's and replica's share to 4.13 uA. A
  replica that follows the on-resistance term in the triode region, or a
  wider final stage paid for elsewhere in the current budget, would narrow
  it (Section 5.4).
* The drive bench drives P, PB and Q from ideal sources of 50 ps edges.
  The divider's own edges and the P-to-Q skew come with the divider.
* The crossing corners (ss with bcs, ff with wcs) were not run.
* No mismatch run was made of the chain against the replica.
