====================
Tafloc design review
====================

1 Design
========

The thermal sensor locks the period of a current-starved ring CCO to the
phase shift of an RC poly-phase filter made of rsil resistors and cap_cmim
capacitors. A zero-crossing detector, a tri-state PFD and a charge pump
compare the filter's crossing with the quadrature clock Q, and a
divide-by-4 closes the loop, following Sections III and IV of *A compact
resistor-based CMOS temperature sensor with an RC poly-phase filter and a
frequency-locked loop*. In lock the drive period is proportional to R(T)C,
and the rsil coefficient of 3100 ppm/K sets the sensitivity.

Before any design work the plan (*Tafloc architecture*) went through a
design review that searched for failures in normal operation, at limits and
mode changes, and in the budgets. Its findings and the changes made to the
plan are given in *Design review of the plan*. This document keeps those
findings as the project's table, with the check that will show each one is
handled. A second review of the plan added five cases, which are kept in
Section 4.

Release 1 contains the primitives. Of the sensor, the poly-phase filter
(*Poly-phase filter*), the drive chain with its Q-path replica and the lv
inverter and transmission gate (*Drive chain, Q-path replica and logic
cells*) are built. Every other part of the sensor
named below is not built yet, and its row stays on the pending list until
the check named with it passes. Findings 14 to 28 come from the later
reviews and probes of *Design review of the plan*.

2 Findings
==========

The findings of the design review are listed below, numbered as in *Design
review of the plan*. Rows, benches and faults belong to
signoff/thermal_sensor.toml unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Finding and failing case
     - Severity
     - Fix, or reason for none
     - Check that covers it, and status
   * - 1
     - A delay or skew anywhere between the drive edge and the detected
       crossing moves the lock period by 4.62 times its size, because the
       crossing moves by only 0.0335 T for a unit change of period. At
       fast, -40 C one degree is 151 ps of edge timing. A 40 Ohm drive chain
       alone moved the crossing by 52 ps from 1.08 to 1.32 V (1.44 C/V).
     - fatal
     - Timing is budgeted in picoseconds (*Tafloc architecture*, Section
       5.8). Q reaches the PFD through a replica of the drive chain with
       the same load and through replicas of the detector's lv stages. The
       supply bench is run on the drivers, filter and detector before the
       loop is drawn.
     - drive_skew_supply row (the drive chain against its Q-path replica
       within 10 ps from 1.08 to 1.32 V at every corner and temperature)
       and the early supply run at fast, -40 C (*Drive chain, Q-path
       replica and logic cells*, Sections 4 and 6). The supply_sensitivity
       row and the detector's part of the early supply run need the
       detector (thermal_sensor:lvs:zero_crossing_detector).
   * - 2
     - Every drive node carries the current of both filter halves, so the
       drivers' on-resistance counts about twice against R. Drivers of
       40 Ohm give 0.3 to 0.6 C/V at fast, -40 C.
     - serious
     - The on-resistance has a line of its own in the supply sensitivity
       budget. The drivers are sized against supply current and supply
       sensitivity together.
     - drive_resistance_supply (printed), drive_skew_supply and
       drive_current rows, and the on-resistance term of the early supply
       run (*Drive chain, Q-path replica and logic cells*, Sections 4 to
       6). The supply_sensitivity and supply_current rows need the loop.
   * - 3
     - The crossing slope scales with V_A, which is the supply, so the
       detector offset appears as about 0.2 C/V per mV. A part at the
       15 mV offset limit gives about 3 C/V, and the supply row, which
       runs without mismatch, cannot see it.
     - serious
     - The locked row supply_sensitivity_mc (20 samples at tt, 3 sigma
       within 1 C/V) holds it. The detector study chooses by simulation
       among a large low-offset pair, chopping every drive period, and
       auto-zeroing. Auto-zeroing comes last because it would hide the
       half-W fault.
     - supply_sensitivity_mc row, and the zc_offset row with the
       zc_half_width fault. The detector is not built yet. Its input pair
       is built as the primitive differential_pair, sized for zc_offset
       with the own row pair_offset_detector (5 mV at the gates, 10 mV at
       the detector input). Its 3 sigma of 3.5 mV at the gates is about
       1.4 C/V, so a pair of this size needs the cancellation that the
       detector study chooses (*Tafloc primitives*, Section 4.2).
   * - 4
     - A resistor-biased AC coupling adds a high-pass phase lead (period
       -4.1 % at a time constant of 4T). rhigh and rsil differ in
       temperature coefficient and corner spread, which leaves 0.4 to
       2.6 C after the tt fit at the extreme corners, unless the time
       constant is near 100 RC and the coupling then settles too slowly
       for lock_time. A MOS pseudo-resistor would see -0.6 to 2.4 V and
       forward-bias its junctions.
     - fatal
     - No bias resistor. A short equalising pulse restores the coupling
       once every drive period and is released at Q's falling edge, where
       both filter outputs are equal in lock, so the coupling remembers one
       period. The release edge is matched by the Q-path replica, because
       a release 1 ns late moved the detected crossing by 1.1 ns in a
       planning probe. A capacitive divider limits the gate swing. Case 3
       of Section 4 finds on paper that the gates still swing above the
       supply.
     - inaccuracy rows at slow and fast, lock_time row, filter and
       detector benches at slow, -40 C, 1.08 V
       (thermal_sensor:run:detector_slow_corner), and the crossing study
       (thermal_sensor:run:crossing_study). Detector and equalising
       switches are not built yet.
   * - 5
     - signoff judges a row with samples but no corners at the typical
       corner only, so every Monte Carlo row would have skipped slow and
       fast.
     - serious
     - Every Monte Carlo row of the locked limits names its corners.
     - Covered in release 1 for mirror_ratio, pair_offset,
       resistor_mismatch and capacitor_mismatch (Section 3). The
       sensor's Monte Carlo rows (zc_offset, the inaccuracy rows and
       supply_sensitivity_mc) name their corners in the locked limits,
       and their benches are not built yet.
   * - 6
     - The lock-time fault would pass unseen. With C_INT at 0 V at
       power-up M1 is fully on and pulls the CCO up, so the loop locks
       without the start-up pump, only more slowly (3.4 us against 6.8 us
       in Section IV-B of the reference paper). A loop that never locks
       ends the bench in an error, which a fault check does not count as a
       catch.
     - serious
     - V_INT starts at the supply, which holds M1 to M3 off, and the
       CCO's early current comes through the start-up pump's output net,
       which the fault opens. The loop bench prints lock_us as the
       simulated length when the loop has not locked, and judges settling
       against the fast lock-point period. Case 2 of Section 4 adds the
       source that this path was missing.
     - open_startup_net fault on the lock_time row, loop bench. The loop
       filter and the loop bench are not built yet.
   * - 7
     - The supply bench held the pump output at one fixed voltage, while
       in the loop V_INT follows the supply (VDD minus V_SG of M1). An
       uncascoded sink changes by 13.5 % from 1.08 to 1.32 V, about
       0.6 C/V.
     - serious
     - The fast lock-point bench holds the pump output at the closed-loop
       V_INT of each supply, corner and temperature, and CP_INT is
       cascoded. The fast method is compared with the closed loop at 1.08,
       1.2 and 1.32 V. Case 4 of Section 4 takes V_INT from a closed-loop
       run at every point.
     - Cross-check of the fast lock-point method against the loop bench
       (thermal_sensor:run:lock_point_crosscheck). Supply bench, loop
       bench and CP_INT are not built yet.
   * - 8
     - The fast lock-point method started only the filter and divider in
       their periodic steady state, while a resistor-biased coupling needs
       about 85 drive periods to settle.
     - serious
     - No change of its own. The equalised coupling of finding 4 settles
       within one period. The method is still compared with the closed
       loop.
     - Same cross-check as finding 7, not built yet.
   * - 9
     - A 1 ms transient-noise run takes about 50 minutes, longer than
       signoff's 30-minute limit for a run, and its time-out would also
       fail noise_sizing on the same bench.
     - serious
     - noise_sizing moves to a static bench of its own (noise_static).
       Resolution comes from the loop noise model of eq. (9) to (12) with
       .noise spectra, checked once by a transient-noise run of at most
       100 us.
     - noise_sizing row, resolution rows and the transient-noise check
       (thermal_sensor:run:noise_transient_check). The noise benches are
       not built yet.
   * - 10
     - signoff measures area as the bounding box. The capacitor array
       with a ring of dummy units (2430 to 3840 um2), the drivers and the
       detector network bring the total to 17400 um2 or more.
     - serious
     - The area budget is a floorplan of the bounding box (17500 um2).
       Small unit capacitors with strip dummies are used, and the detector
       is equalised instead of biased through resistors.
     - area row, and the floorplan in the sensor datasheet. The sensor
       layout is not built yet. The charge-pump mirror is held within
       500 um2 at 1:4 by the rows mirror_area, mirror_width and
       mirror_height and the goal mirror_aspect of
       signoff/primitives.toml (481.2 um2 in the sign-off run). The
       detector's input pair is held within 500 um2, a third of the
       floorplan line for the detector, by the row pair_area (490.75 um2
       in the sign-off run). The two sensing resistors are held to their
       floorplan line of 8500 um2 by the row resistor_pair_area. The
       resistor pair misses it by 11.0 % (9438.1 um2 in the sign-off run)
       at the R0 of 85 kOhm that the filter study chose against the
       supply current, and stands on signoff/pending as out of reach
       (*Tafloc primitives*, Section 5.2). The two filter capacitors are
       held to their line of 2400 um2 by the row capacitor_array_area.
       The guarded array of small plates with strip dummies is 2199.8 um2
       in the sign-off run, against 905.3 um2 for two plain plates of the
       same value (*Tafloc primitives*, Section 6.2). The filter built
       from the two is 12093 um2, 10.9 % over their two lines of
       10900 um2 (*Poly-phase filter*, Sections 1 and 5.10).
   * - 11
     - With the driver current counted, the supply current reaches 45 to
       47 uA at fast, -40 C, and the wider drivers of finding 2 push it
       toward 50 uA.
     - serious
     - R0, C and the bootstrapped fraction of the resistor are traded in
       the filter study against supply current, area and lock time
       together.
     - supply_current row at fast, -40 C. The resistor pair draws the
       bootstrapped fraction as a parameter (*Tafloc primitives*, Section
       5.1). The filter study (*Poly-phase filter*, Section 5) traded R0,
       C, the arrangement and the well fraction against current, area and
       lock time with the bodies tied back, and the points drawn with the
       guarded array set R0 to 85 kOhm for the current and keep the
       fraction at 29.4 % (Sections 5.9 and 5.10). The signed-off filter
       draws 28.51 uA from ideal drivers at fast, -40 C
       (ppf_drive_current row), and filter, drive chain and replica draw
       32.64 uA there (drive_current row, against the 33 uA line). The
       loop bench is not built yet.
   * - 12
     - supply_current and lock_time had different temperature lists, so
       the loop bench ran twice for each point.
     - minor
     - Both locked rows now sweep -40, 27 and 85 C at 1.2 V, and one loop
       run serves both.
     - Run time of each bench printed by make test. The loop bench is not
       built yet.
   * - 13
     - Counting the output for 1 ms adds 8 mK rms of quantisation noise
       at tt and 12 mK at slow, 85 C.
     - minor
     - The counter is off-chip, as in the reference paper, so the
       resolution rows exclude it and the datasheet states this.
     - resolution rows (stretch) and the datasheet note
       (handover:doc:datasheet). Noise model and datasheet are not built
       yet.
   * - 14
     - Magic extracts each rsil body as a floating net, so about 0.43 pF
       between the bodies of A and B is missing from the simulated
       netlist. With the bodies tied back the lock period rose by 27 %.
     - serious
     - Every cell with rsil bodies is signed off on the project's
       tied-back netlist (make bodies, tafloc.netlist.tie_back). The
       filter study chooses C, R0 and the arrangement with the coupling
       included.
     - ppf_period_model and ppf_swing_model rows of
       signoff/thermal_sensor.toml, run on the tied-back filter, and the
       filter study (*Poly-phase filter*, Sections 2 and 5). Re-measured
       on the step's netlist the period rose by 25.5 % at tt, 27 C and
       27.4 % at fast, -40 C. On that first layout ppf_period_model was
       met (worst +0.497 %) and ppf_swing_model missed (worst -4.23 %).
       Both are met on the guarded layout (finding 28).
       pex_coupling:resistor_pair keeps the fault of the tool open with
       the step as its stand-in.
   * - 15
     - Tying the bodies back with all of Magic's capacitance counts the
       body-to-bulk capacitance twice. A fault whose patch changes such a
       layout would be simulated on the clean netlist.
     - serious
     - The step keeps only body-to-body and body-to-signal capacitance
       and drops the capacitance to VSS and the own bulk. Every fault
       build that changes such a layout runs make bodies.
     - tests/test_tie_back.py: the dropped and kept capacitors of a case,
       the refusals, two bodies swapped in both orders, and the attached
       capacitance against the hand value of the kit's Magic sidewall
       rule (1.88 % below it in every group). The capacitance to signal
       nets (about 12 fF per resistor) has no hand value within 5 % and
       is a listed miss. The fault missing_resistor_dummy builds with
       make layouts bodies, and tests/test_signoff_config.py requires
       that of every fault whose patch touches a generator of a cell with
       bodies. The open_startup_net fault is not built yet.
   * - 16
     - An offset bench that prints no figure outside its search range
       turns the half-W fault into a crash, which is no catch.
     - serious
     - The offset bench searches at least +-100 mV at the detector input
       and prints a figure for the half-W part.
     - zc_half_width fault on zc_offset (named on the pending row
       thermal_sensor:spec:zc_offset). The detector and its offset bench
       are not built yet.
   * - 17
     - Chopping every period makes the lock period alternate, and a loop
       that corrects a fraction g of its error per period settles within
       0.05 % only for g below about 0.3.
     - serious
     - Chopping is judged by a loop run with an alternating 3 sigma
       offset planted, and the fast lock-point method nets the pump
       charge over two periods if chopping is chosen.
     - Detector study and the loop bench with the planted offset. Not
       built yet.
   * - 18
     - Releasing the equalising pulse through the detector replica
       releases it late by the detector delay, and the boost stage adds
       its own delay.
     - serious
     - The release comes from Q's falling edge through a copy of the
       drive chain only, a copy of the boost stage sits in the detector's
       output path, and the release has a 7 ps line of its own.
     - Open-path supply row of the detector layout. Not built yet.
   * - 19
     - A Q-path replica loaded by a second filter would draw another 29
       uA at fast, -40 C.
     - serious
     - The replica drives a capacitive copy of about one eighth of the
       load, with its current and area in the drivers' lines.
     - drive_skew_supply and drive_current rows. The replica drives a
       cap_cmim of 89 fF at 27 C typical, about one seventh of the
       filter's C, and its current counts in drive_current (*Drive chain,
       Q-path replica and logic cells*, Sections 3 and 4). The
       supply_current row needs the loop.
   * - 20
     - With the gates equalised at 0.9 V the hv pair's tail sits at 0.144
       V at ss, -40 C, 1.08 V and 4 uA.
     - serious
     - Equalising voltage about 1.0 V, so that the tail has 0.22 V and
       the gates span 0.10 to 1.90 V at 1.32 V.
     - Detector runs at slow, -40 C and 1.08 V (named on the pending row
       thermal_sensor:lvs:zero_crossing_detector). Not built yet.
   * - 21
     - The filter's slope at the crossing scales with the supply, so
       every slope-dependent part of the detector delay moves with it
       (0.07 to 0.23 ns to the differential zero at ss, -40 C against a
       12 ps line).
     - fatal
     - The detector senses the differential zero of a linear, fully
       differential front end. The filter study gives the slope and the
       edge timing of one degree for every candidate.
     - Open-path supply row and the early supply run (named on the
       pending row thermal_sensor:lvs:drive_chain). The filter study
       gives 154 ps and 4.1 mV per degree at fast, -40 C for its chosen
       point (*Poly-phase filter*, Section 5.7). The detector is not
       built yet.
   * - 22
     - A 7.4 kOhm boosted switch on about 1 pF needs some 7 ns, so a 2 ns
       pulse releases unsettled gates.
     - serious
     - Switches and pulse let the gate nodes settle fully before the
       release.
     - Equalising-switch case run (named on the pending row
       thermal_sensor:lvs:equalising_switches). Not built yet.
   * - 23
     - The loop locks where d(T/4) = V_os/(2k), so the offset's weight is
       half of the first estimate.
     - serious
     - The offset bench reports d(T/4) at the trip point, and its hand
       value carries the factor 2k.
     - Offset bench test against the hand value, supply_sensitivity_mc.
       Not built yet.
   * - 24
     - Detector front ends at 2 to 4 uA moved their output zero by 87 to
       198 ps over the supply range, against a 12 ps line.
     - fatal
     - The detector study chooses among a wide-range front end enabled
       around the crossing, current taken from the filter, a
       slope-matched Q-path replica and a longer lock period.
     - Open-path supply row and supply_sensitivity. The filter study
       gives each candidate's period, slope and current for that choice
       (*Poly-phase filter*, Sections 5.4 and 5.7). The detector is not
       built yet.
   * - 25
     - A regulated drive rail with 2 pF and a 1 to 2 uA amplifier sagged
       150 to 380 mV at each edge.
     - serious
     - The regulated rail is no fallback at this size.
     - Detector study. Not built yet.
   * - 26
     - Drivers with a final stage of 4 um NMOS and 8 um PMOS moved the
       crossing by 67 to 111 ps after the P edge.
     - serious
     - The final stage is some 10 to 30 times wider, and the drive-chain
       row shows the result.
     - drive_skew_supply row and the early supply run. The final stage
       has 16 um NMOS and 32 um PMOS, four times the probe's, and the
       replica follows the rest of the on-resistance term (*Drive chain,
       Q-path replica and logic cells*, Sections 5 and 6).
   * - 27
     - A front end enabled around the crossing still moved its zero by 48
       to 171 ps, while the difference against a copy fed through a
       low-pass of the filter's RC changed by only -5.0 to +8.7 ps.
     - serious
     - The slope-matched Q-path replica is the leading way, with an RC is
       rsil and cmim like the filter.
     - Open-path supply row and detector study. The filter study notes
       that only 40.0 of the filter's 67.3 ns of RC at tt, 27 C is R0 C,
       so a replica must carry the same share of coupling and rsil
       capacitance (*Poly-phase filter*, Section 5.7). Not built yet.
   * - 28
     - The first layout of the filter missed ppf_swing_model at every
       point (-3.50 to -4.23 %). OP and ON coupled by 6.43 fF, which
       counts twice, and each carried 8.6 to 10.2 fF to VSS from dummies,
       buses and risers.
     - serious
     - Every parasitic of an output ends on the drive node its own
       capacitor returns to. The capacitor array is drawn guarded (strips
       and dummies on the bottom-plate net beside each plate, top-plate
       buses on Metal4 between guards and sheets of that net), the
       outputs rise on Metal4 between guards over strips of their drive
       nodes, and the resistors take the grouped order.
     - ppf_swing_model and ppf_period_model at every corner and
       temperature, met in ``signoff run -v signoff/thermal_sensor.toml``
       as make test runs it (2026-12-21, worst -1.447 % and +0.281 %),
       with the stretch rows ppf_swing_op, ppf_swing_on,
       ppf_drawn_period and ppf_parasitic_share beside them. The
       breakdown of the first layout and the terms left on the guarded
       one are in *Poly-phase filter*, Sections 3.1 and 3.2, and
       tests/test_filter_returns.py holds the built filter to them. The
       drive chain's rows drive_skew_supply and drive_current stay met
       with the new filter, after the replica's load was set again
       (*Drive chain, Q-path replica and logic cells*, Section 5.5).

3 Monte Carlo corners in release 1
==================================

Finding 5 is the only one covered by parts built in release 1. The
mirror_ratio, pair_offset, resistor_mismatch and capacitor_mismatch rows
of signoff/primitives.toml run their 40 samples at the three corners given
below, and the sign-off report
shows a result at each of them. CI runs the same configuration on every
submission.

.. list-table::
   :header-rows: 1
   :widths: 20 15 25 20

   * - Corner
     - MOS
     - Resistor, capacitor, HBT
     - Temperature
   * - tt
     - tt
     - typ
     - 27 C
   * - slow_cold
     - ss
     - wcs
     - -40 C
   * - fast_hot
     - ff
     - bcs
     - 85 C

The mirror_ratio results of ``signoff run -v signoff/primitives.toml`` on
this commit (signoff 1.6c, 2026-12-21, 40 samples at each corner, fixed
seeds) on the self-cascoded two-row mirror are given below. The mean and
the 3 sigma spread are read from the low and high ends of the mean plus
and minus 3 sigma that signoff reports for each corner. The same run
gives every table of this section and those of *Tafloc primitives*,
Sections 9 and 10.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Mean
     - 3 sigma
     - Limit
   * - tt
     - -0.06 %
     - 0.78 %
     - within 2 %
   * - slow_cold
     - -0.10 %
     - 0.89 %
     - within 2 %
   * - fast_hot
     - -0.05 %
     - 0.71 %
     - within 2 %

The pair_offset results of the same run on the differential pair are
given below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Mean
     - 3 sigma
     - Limit
   * - tt
     - 0.06 mV
     - 3.31 mV
     - within 10 mV
   * - slow_cold
     - 0.06 mV
     - 3.30 mV
     - within 10 mV
   * - fast_hot
     - 0.06 mV
     - 3.31 mV
     - within 10 mV

The resistor_mismatch results of the same run on the resistor pair,
simulated on its tied-back netlist, are given below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Mean
     - 3 sigma
     - Limit
   * - tt
     - 0.005 %
     - 0.148 %
     - within 0.5 %
   * - slow_cold
     - 0.005 %
     - 0.149 %
     - within 0.5 %
   * - fast_hot
     - 0.005 %
     - 0.148 %
     - within 0.5 %

The capacitor_mismatch results of the same run on the capacitor array
are given below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Mean
     - 3 sigma
     - Limit
   * - tt
     - 0.020 %
     - 0.264 %
     - within 0.5 %
   * - slow_cold
     - 0.020 %
     - 0.267 %
     - within 0.5 %
   * - fast_hot
     - 0.019 %
     - 0.262 %
     - within 0.5 %

4 Cases of the second review
============================

A second review of the plan, *Cases from a second review of the plan*
(issue 7), found the five cases below by reading the plan and the
specification. Case 3 was checked with one probe, given in its row, and
the other four have not been simulated. Every case
concerns a part that is not built yet, so each block's rule is now part of
its description in *Sensor design rules*, and the case stands on the
pending list under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 12 30 14 20 20

   * - No.
     - Block
     - Failing case
     - Status
     - Rule now carried
     - Run that will show it
   * - 1
     - PFD
     - Detector and Q edges both come once per period at any frequency,
       so a PFD that starts one edge out of step is never corrected. A
       divider that wakes with P=1 and Q=0, or one lost detector edge,
       leaves DOWN on for most of every period until V_INT reaches the
       supply and the CCO stops.
     - Not built yet, not simulated
       (thermal_sensor:case:pfd_wake_state).
     - The PFD is held in reset from Q's falling edge to P's next rising
       edge in every drive period.
     - Loop runs from all four divider states and with one detector edge
       removed.
   * - 2
     - Start-up path of the loop filter
     - V_INT starts at the supply, so M1 to M3 are off and I_SU is zero
       whatever CP_SU's weight. The CCO gets no current and the loop has
       no defined start. A step supply may start the simulated loop
       through coupling where a slow ramp would not.
     - Not built yet, not simulated
       (thermal_sensor:case:startup_current).
     - A small current from IBIAS reaches VCCO through the start-up
       pump's output net, independent of V_INT and of the PFD state, and
       below the smallest lock current.
     - Start run with a slow supply ramp, and the open_startup_net fault.
   * - 3
     - Equalising switches of the detector
     - Equalised to 0.9 V, the detector gates swing from 0.08 to 1.72 V,
       above the supply. An off PMOS switch then conducts through its
       channel and its well junction just before the crossing, and an hv
       NMOS driven to 1.2 V is too weak to equalise within a short pulse.
       The planning probe used ideal switches.
     - Shown by a probe, switches not built yet
       (thermal_sensor:case:equalising_switch_drive). In
       benches/probes/equalising_switch.sp (make probes) an hv NMOS of
       2 um by 0.45 um between two 0.9 V nodes at ss, -40 C measures
       1.3e14 Ohm with its gate at the 1.08 V supply and 2.4 kOhm with
       its gate at 2.16 V. The PMOS leakage was not simulated.
     - hv NMOS switches with a gate drive boosted above the supply, and
       no PMOS junction on the gate nodes.
     - Equalising-switch probe with real switches at 1.08 and 1.32 V over
       corners.
   * - 4
     - Supply bench
     - The bench replaces the CCO with an ideal clock and holds V_INT, so
       it prints a lock period where the real loop may not lock (slow,
       -40 C, 1.08 V needs the CCO at 11.7 MHz). The loop bench runs at
       1.2 V only.
     - Not built yet, not simulated
       (thermal_sensor:case:supply_bench_lock).
     - V_INT for each corner, temperature and supply comes from a
       closed-loop run from power-up, and the bench prints a failing
       figure when that run does not lock.
     - Supply bench taking V_INT from a closed-loop run at each supply.
   * - 5
     - Supply bench
     - The bench knows two periods at one temperature and no trim line.
       Converting with 0.31 % of T per degree, which holds at 27 C, reads
       a part that moves 1.15 C/V at 85 C as 0.98 C/V.
     - Not built yet, not simulated
       (thermal_sensor:case:supply_bench_trim).
     - Both supply readings are converted with the part's trim line at
       -40 and 85 C and the fixed polynomial.
     - Supply bench finding the trim periods at 1.2 V for every corner
       and sample.
