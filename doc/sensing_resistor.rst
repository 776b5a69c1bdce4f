================
Sensing resistor
================

1 Design
========

The two resistors of the poly-phase filter are rsil, 0.5 um wide. In lock
the drive period is proportional to RC, so the temperature coefficient of
the resistor is the gain of the sensor. In the kit's models an 80 kOhm rsil
has a TC1 of 3100 ppm/K and an rppd of the same value 168 ppm/K. The
thermal-noise resolution of eq. (13) and the weight in degrees of every
readout error both scale with 1/TC1, so rsil is better by a factor of 18.4
at 27 C. The price of rsil is its sheet resistance of 7 Ohm/sq, which makes
the 80 kOhm resistor 5940 um long and gives it 7.06 fF of capacitance to its
bulk per kOhm, 38 times as much as rppd.

Every figure below is taken from the kit's ngspice models, either printed
by the study deck benches/studies/sensing_resistor.sp or read from a model
card, and each table names its source. The resistors were simulated as
single devices only. Nothing was drawn or extracted, and no PPF or loop
was simulated.

2 Study deck
============

2.1 Run
-------

The deck holds one rsil and one rppd, both with w = 0.5 um, at fixed
lengths near 80 kOhm (5940 um and 157.3 um), and a second device of each at
half that length. It was run with ngspice 45 on one thread, from the
repository root, with the commands below in a shell whose PDK_ROOT names
the folder that holds the kit. The run takes about 7 s and
writes corner.cir and mismatch.cir into its folder.

.. code-block:: sh

   mkdir -p /tmp/sensing_resistor
   cp benches/studies/sensing_resistor.sp /tmp/sensing_resistor/
   cd /tmp/sensing_resistor
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
   PDK=ihp-sg13g2 ngspice -b sensing_resistor.sp

The analyses of the deck are listed below. Every figure is printed as
``name = value`` with the prefix rsil\_ or rppd\_.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Analysis
     - Setup
     - Figures
   * - AC at 1 kHz
     - res_typ, 27 C, both terminals on one source, bulk at ground
     - cbulk_ff, cbulk_ff_per_kohm
   * - DC sweep of temperature
     - res_typ, -40 to 85 C in 1 C steps, 1 V across each device
     - r27_ohm, rm40_ohm, r85_ohm, tc1_ppm, tc2_ppm2, alpha_m40_ppm,
       alpha_85_ppm, head_ohm, eq13_mk
   * - Operating point per corner
     - res_typ, res_bcs and res_wcs of cornerRES.lib, 27 C
     - rsh_typ_ohm_sq, rsh_bcs_ohm_sq, rsh_wcs_ohm_sq
   * - Operating point, 200 samples
     - res_typ_mismatch, two equal devices, seed 7, 27 C
     - mismatch_pct

TC1 and TC2 are the exact parabola through R at -40, 27 and 85 C, with dT
taken from 27 C. alpha is (dR/dT)/R at the given temperature, from the
derivative of the sweep. The two heads are twice the half-length resistance
less the full-length resistance, and the sheet resistance is the
difference of the two lengths times the simulated width, so that the heads
cancel. The corners are loaded by writing a small deck and sourcing it,
because circbyline lowercases its lines and then cannot find cornerRES.lib.

2.2 Not run
-----------

Self-heating was not simulated (sw_et = 0 in both cards), nor was noise.
eq13_mk evaluates eq. (13) as a formula. The global statistical section
res_typ_stat and resistors_stat.lib were not run. The capacitance was
simulated at 0 V across the bulk only, which holds at any bias because the
cards give fixed capacitance and no junction (the r3_cmc defaults
cja = cjp = 0). The bootstrapped well of the plan was not studied.

2.3 Test
--------

tests/test_sensing_resistor.py runs the deck in a temporary folder and
compares every printed figure with a value computed from the cards
(``.venv/bin/python -m pytest -q tests/test_sensing_resistor.py``). The
limits are 1 % for resistances and sheet resistances, 3 % for TC1, TC2,
alpha and eq13_mk, 10 % for the capacitance and 25 % for the sampled
mismatch. A missing, repeated, unknown or unparsed figure, an error line or
a failed ngspice run raises, and so does a missing ngspice. The last run
gave 80 passed in 8.8 s.

3 Model cards
=============

The card values that the figures depend on are given below, from the
.subckt rsil and .subckt rppd cards of the kit's resistors_mod.lib (the
mismatch values are the same in resistors_mod_mismatch.lib) and the
res_typ section of cornerRES.lib. Lengths and widths are in um.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Card value
     - rsil
     - rppd
   * - model
     - rmod_rsil
     - res_rppd
   * - rsh, res_typ (Ohm/sq)
     - 7.0
     - 260.0
   * - width added by the subckt, then xw
     - 0.01, 0.01
     - 0.006, 0.006
   * - simulated width at w = 0.5
     - 0.52
     - 0.512
   * - rzspec (Ohm m), one head at w = 0.5
     - 4.5e-6, 9 Ohm
     - 35e-6, 70 Ohm
   * - tc1, tc2 of the body
     - 3100e-6, 0.3e-6
     - 170e-6, 0.4e-6
   * - tc1rc, tc2rc of the heads
     - 3100e-6, 0.3e-6
     - -950e-6, none (0)
   * - ca, cp per terminal
     - 90 aF/um2, 25 aF/um
     - 90 aF/um2, 25 aF/um
   * - lhead
     - 0.86
     - 0.86
   * - smm_rsh, smm_w, smm_l
     - 1.2 %um, 0.01, 0.01
     - 1.5 %um, 0.01, 0.01

Both devices have a minimum width of 0.5 um in the kit's PCell technology
file. The heads of rppd carry an opposite temperature coefficient, so the
TC1 of an rppd depends on its length and is 168 ppm/K at 157.3 um.

4 Resistance and temperature coefficient
========================================

The resistances and temperature coefficients from the temperature sweep of
the study deck are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - rsil, l = 5940 um
     - rppd, l = 157.3 um
   * - R at -40 C (Ohm)
     - 63475.6
     - 79261.6
   * - R at 27 C (Ohm)
     - 79979.7
     - 80019.0
   * - R at 85 C (Ohm)
     - 94440.7
     - 80906.4
   * - TC1 (ppm/K)
     - 3100.0
     - 168.04
   * - TC2 (ppm/K2)
     - 0.300
     - 0.399
   * - alpha at -40 C (ppm/K)
     - 3855.4
     - 115.63
   * - alpha at 85 C (ppm/K)
     - 2654.8
     - 212.01
   * - one head (Ohm)
     - 9.00
     - 70.01

TC2 is nearly the same for both, but from 27 to -40 C the TC2 term is
0.65 % of the TC1 term for rsil and 16 % for rppd. The local coefficient alpha of rsil falls
from 3855 to 2655 ppm/K over the range because R grows, while that of rppd
nearly doubles from 116 to 212 ppm/K because of TC2. At -40 C rsil is
therefore 33 times more sensitive than rppd, and 12.5 times at 85 C.

5 Sheet resistance over corners
===============================

The sheet resistances from the corner runs of the study deck are given
below. They equal the rsh_rsil and rsh_rppd values of the res_typ, res_bcs
and res_wcs sections of cornerRES.lib.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Device
     - res_bcs (Ohm/sq)
     - res_typ (Ohm/sq)
     - res_wcs (Ohm/sq)
   * - rsil
     - 6.020
     - 7.000
     - 7.980
   * - rppd
     - 234.0
     - 260.0
     - 286.0

The corners move the rsil body by -14 % and +14 % and rppd by -10 % and
+10 %. The heads are not part of the corners, and for rsil they are only
18 Ohm of 80 kOhm, so the resistor and the lock period follow the sheet
resistance. Computed from the figures of Sections 4 and 5, an rsil at
res_bcs and -40 C is 0.683 times its typical value at 27 C, and at res_wcs
and 85 C it is 1.346 times.

6 Mismatch
==========

The r3_cmc source (r3_cmc.va, the statistical block) varies the sheet
resistance by smm_rsh/sqrt(L W) in percent, the width by smm_w/sqrt(L) and
the length by smm_l/sqrt(W), with L and W the length and the width that the
subckt passes to the model, in um. The ratio error of two equal resistors
is given below, from this formula with the card values of Section 3 and
from the mismatch runs of the study deck.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Ratio error of a pair, 1 sigma
     - rsil, l = 5940 um
     - rppd, l = 157.3 um
   * - card formula
     - 0.0469 %
     - 0.324 %
   * - study deck, 200 samples, seed 7
     - 0.0518 %
     - 0.337 %
   * - study deck with samples = 1000
     - 0.0467 %
     - 0.329 %

The 200-sample figure has a sampling error of about 5 %, and the seed 7 draw
lies two errors above the formula for rsil. The cards vary only the sheet
resistance and the geometry, with TC1 and TC2 the same for every sample.
A ratio error from the cards is therefore constant over temperature and is
removed by the two-point trim. Before the trim the rsil pair's 1 sigma
corresponds to 0.15 C and the rppd pair's to 19 C (Section 7.2).

7 Consequences for the readout
==============================

7.1 Resolution of eq. (13)
--------------------------

Eq. (13) of *A compact resistor-based CMOS temperature sensor with an RC
poly-phase filter and a frequency-locked loop* (Section III-E) is garbled in
the extracted text. It was checked against its derivation. With the lock
frequency N/(2 pi R C) and R = R0 (1 + alpha dT), dividing the frequency
noise of eq. (12) by the frequency sensitivity gives the thermal-noise
resolution sigma_T = 2/(alpha A) sqrt(k T R0 / tconv), with A the drive
swing. The study deck evaluates it with R0 and alpha = TC1 from its sweep,
A = V_A = 1.2 V, tconv = 1 ms and T = 300.15 K. The constant belongs to the
paper's filter, but the scaling with 1/alpha holds for any lock period
proportional to RC. The results are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - rsil
     - rppd
   * - R0 (kOhm)
     - 79.98
     - 80.02
   * - alpha at 27 C (ppm/K)
     - 3100.0
     - 168.04
   * - sigma_T, eq. (13) (mK rms)
     - 0.310
     - 5.71

The ratio is 18.4, the ratio of the two TC1 values at equal R0. This is the
resistor's own floor. The detector, pump and CCO add to it.

7.2 Weight of readout errors
----------------------------

A relative period error e reads as a temperature error of e/alpha, with
alpha the local coefficient at the temperature of the part. The weight of
1 ppm of period in mK, computed as 1000/alpha from the alpha figures of the
study deck, is given below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Device
     - -40 C (mK/ppm)
     - 27 C (mK/ppm)
     - 85 C (mK/ppm)
   * - rsil
     - 0.259
     - 0.323
     - 0.377
   * - rppd
     - 8.65
     - 5.95
     - 4.72

With rsil, 1 C is 0.31 % of the period at 27 C and 0.27 % at 85 C, where an
error weighs most. With rppd every delay, offset and mismatch in the
detector path would weigh 18 times more at 27 C and 33 times more at -40 C.

8 Price of rsil
===============

The length of the 80 kOhm resistor and its capacitance to bulk are given
below. The lengths for exactly 80 kOhm at 27 C are computed from the sheet
resistance and head figures of the study deck, and the capacitances are
printed by its AC run.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - rsil
     - rppd
   * - length for 80 kOhm, w = 0.5 um (um)
     - 5941.5
     - 157.3
   * - capacitance to bulk at the study length (fF)
     - 564.4
     - 15.05
   * - capacitance to bulk per kOhm (fF)
     - 7.06
     - 0.188

The rsil capacitance is 267 fF of area (90 aF/um2) and 297 fF of perimeter
(25 aF/um), as the a and p formulas of the card give. It is nearly as large
as the 0.6 pF of the filter capacitor. The card places half of it at each
terminal, so in a schematic simulation half of it loads the output node
directly. The bootstrapped well of *Tafloc architecture* (Section 5.2)
answers this load.

9 Differences from the plan
===========================

The figures of *Tafloc architecture* (Sections 5.1 and 5.2) agree with the
kit's models except in the points below.

* An 80 kOhm rsil of w = 0.5 um is 5941 um long, not about 5700 um. The
  model simulates the resistor 0.52 um wide, and 5700 um gives
  76.7 kOhm at 27 C typical.
* The TC1 of an 80 kOhm rppd is 168 ppm/K, not 170 ppm/K, because of its
  heads. The factor of 18 holds at 27 C (18.4).
* The factor is not constant over temperature. Because the TC2 of rppd is
  large against its TC1, the factor is 33 at -40 C and 12.5 at 85 C.
