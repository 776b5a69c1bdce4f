===================
Sensor design rules
===================

1 Design
========

The loop of the thermal sensor must start from any state it can wake in,
and the benches that judge it must measure the part as it will run. The
rules below bind the PFD, the start-up path of the loop filter, the
equalising switches of the zero-crossing detector and the supply bench
before any of them is built. They answer the cases of *Cases from a second
review of the plan* (issue 7), which were found by reading the plan
(*Tafloc architecture*) and the specification. Only case 3 has been
simulated, in the one probe that *Tafloc design review* gives with it.
Each case stays on the pending list until the run given in Section 6
passes.

Timing is given within one drive period of length T. P rises at 0, Q rises
at T/4, P falls at T/2 and Q falls at 3T/4. In lock the detector edge
coincides with Q's rising edge.

2 PFD
=====

The PFD is held in reset from Q's falling edge to P's next rising edge in
every drive period. It compares the rising edges of the detector output
and Q only between P's rising edge and Q's falling edge. The reset window
is the divider state with P and Q both low, so it can be decoded from P
and Q directly. P and Q never change on the same CCO edge, so the decoded
reset has no glitch.

The detector and Q each give exactly one edge per drive period at any
frequency, so a tri-state PFD never sees a frequency difference that would
correct a wrong state. If the divider wakes with P high and Q low, Q rises
first and sets DOWN, the next detector edge only clears it, and Q sets it
again soon after. DOWN then lasts most of every period, the period grows
and the detector edge moves further ahead of Q. V_INT goes to the supply,
CP_SU weights I_SU by 0 and the CCO stops. One lost detector edge in lock
does the same. With the reset, every comparison starts from the idle
state.

Note that a detector edge later than 3T/4 falls in the reset window and is
lost. Q alone then sets DOWN for half a period, which lengthens the period
as a crossing that late requires.

3 Start-up path of the loop filter
==================================

A small start-up current flows from IBIAS into VCCO through the output net
of CP_SU. It does not depend on V_INT or on the PFD state, and it stays
below the smallest CCO current in lock at every corner and temperature.

V_INT starts at the supply, so M1 to M3 are off, and they are the only
source of both I_INT and I_SU. CP_SU weights I_SU by 2, 1 or 0, which
still gives zero, so the CCO receives no current, the PFD sees no edges
and CP_INT never pulls V_INT down. A source inside CP_SU is not enough,
because a PFD that wakes in DOWN weights it by 0 and no clock arrives to
end DOWN. The start-up current must stay below the smallest lock current
because the loop can only add current through M1 to M3, never remove it.

The current runs through the start-up pump's output net, so the
open_startup_net fault removes it together with I_SU and the CCO does not
start. The loop bench then prints lock_us as the simulated length, and
lock_time fails as a figure.

Leakage or coupling from the stepped supply of the loop bench can start
the simulated ring where a real supply ramp would not. The start is
therefore also simulated with a slow supply ramp, whose ramp time is
stated in the bench.

4 Equalising switches of the detector
=====================================

The equalising switches are sg13_hv NMOS devices whose gates are driven
above the supply during the pulse, within the rating of the hv gate
oxide. No PMOS device and no p+ to n-well junction connects to the
detector gate nodes.

The gates are equalised at about 0.9 V while both filter outputs sit at
0.6 V. The outputs then reach -1.04 and 2.24 V, 1.64 V either side, and
with a divider ratio of 0.5 the gates span 0.08 to 1.72 V instead of 0 V
to the supply. A PMOS switch held off at 1.2 V sees 0.52 V of source-gate
voltage and the same forward bias on its well junction. It leaks from one
gate just before the T/4 crossing, where about 4 mV at the gate is 1 C. An
hv NMOS driven only to 1.2 V has about 0.3 V of gate-source voltage at
0.9 V and does not equalise within a short pulse. The gates stay above
0 V, so the n+ junctions of the NMOS switches remain reverse biased.

The boost stage sits in the release path, and a late release moves the
detected crossing early by about the same amount. Its delay must therefore
come from Q's falling edge through a path that the Q-path replica matches,
like the rest of the release path.

5 Supply bench
==============

5.1 Operating point
-------------------

For every corner, temperature and supply of the supply_sensitivity row,
V_INT is taken from a closed-loop run of the extracted sensor started from
power-up at that point. When that run does not lock, the bench prints a
sensitivity outside the row's limits, so the row fails as a figure instead
of the bench ending in an error.

The fast lock-point method replaces the CCO with an ideal clock and holds
the pump output at a given V_INT. It finds a lock period even where the
CCO, its level shifter or the start-up pump cannot reach it. At slow,
-40 C and 1.08 V the lock period is about 342 ns, and the CCO must run at
11.7 MHz with the weakest devices and the least headroom. The loop bench
runs at 1.2 V only, and the comparison with the closed loop at 1.08 and
1.32 V is made at tt, 27 C only.

The closed-loop runs add 18 loop transients (three corners, three
temperatures, two supplies), about 36 minutes of single-core simulation at
the loop bench's target of 2 minutes, and must be counted in the CI
budget. Whether supply_sensitivity_mc needs a closed-loop run for each
sample is settled on the supply bench.

5.2 Conversion to temperature
-----------------------------

For each corner and each Monte Carlo sample, the bench also finds the lock
periods at -40 and 85 C at 1.2 V. Both supply readings are converted to
temperature with the part's trim line through these two points and the
fixed fifth-order polynomial, in the same way as the accuracy bench.

The row limits the change of the trimmed reading, and two periods at one
temperature do not give the trim line. The conversion of 0.31 % of T per
degree holds only at 27 C. At 85 C R is about 1.18 R0 while its slope is
still about 0.31 % of R0 per K, so one degree is only 0.265 % of T. A part
that moves 1.15 C/V at 85 C would then read 0.98 C/V and pass. A fixed
typical slope in ns per degree fails in the same way at the fast corner,
where the true slope is about 20 % smaller.

6 Runs
======

The runs that will show each rule, and the pending rows that stand until
they pass, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Rule
     - Run
     - Pending row
   * - PFD reset
     - Loop bench from each of the four divider states, and once with one
       detector edge removed in lock. Every run must lock within
       lock_time.
     - thermal_sensor:case:pfd_wake_state
   * - Start-up current
     - Loop bench with a slow supply ramp, and the open_startup_net fault
       on lock_time.
     - thermal_sensor:case:startup_current
   * - Equalising switches
     - Equalising probe with the real switches and their boosted drive at
       1.08 and 1.32 V at every corner, giving the shift of the detected
       crossing.
     - thermal_sensor:case:equalising_switch_drive
   * - Supply bench operating point
     - Supply bench with V_INT from a closed-loop run at each supply,
       failing when that run does not lock.
     - thermal_sensor:case:supply_bench_lock
   * - Supply bench conversion
     - Supply bench with the trim periods at -40 and 85 C for every corner
       and sample, converted with the part's trim line and the fixed
       polynomial.
     - thermal_sensor:case:supply_bench_trim
