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

Release 1 contains the guard rings and the guard-ringed current mirror.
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

The mirror is drawn as one row of two-finger units that share their
sources. Each unit has its drain in the middle, so the two devices can be
interleaved in a mirror-symmetric order (ABBA for 1:1 with four fingers,
BAB for 1:2 with two). A device with an odd number of units has one in the
centre, so at most one of the two counts may be odd.
One single-finger dummy at each end has its gate, source and drain on the
rail. The gates of both devices are joined by a poly strap above the row,
the sources by a Metal1 bus below it, and the drains run on two Metal2
tracks across the row. The input drain is tied to the gate strap. The
parameters are listed below.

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
     - finger width, at least 1.25 um for the two drain tracks
     - 2 um
   * - l
     - gate length, within the PCell's 10 um maximum
     - 10 um
   * - fingers
     - fingers of the input device, even
     - 4
   * - ratio
     - output over input fingers, a whole number
     - 1
   * - dummies
     - one end dummy per side, or none
     - 1
   * - ring
     - ptap for NMOS, ntap for PMOS
     - ntap, 1.0 um wide

The ports are IN (input drain and both gates), OUT (output drain) and the
rail, which is VDD for a PMOS mirror and VSS for an NMOS mirror and also
carries the guard ring.

3.2 Signed-off cell current_mirror
----------------------------------

The signed-off cell is the 1:1 PMOS mirror of the charge pump at 1 uA.
Each device has four fingers of 2 um by 10 um (80 um2 of gate), because
the lv PMOS threshold mismatch of 2.2 mV um needs that area, and the long
gate keeps gm/Id low, for a 3 sigma ratio error well inside 2 %. The PMOS was
chosen over the NMOS because the NMOS threshold mismatch is 3.9 mV um.
The bounding box is 749.3 um2 (106 um by 7 um). The row is long, so a
folded two-row version should be drawn before the mirror goes into the
sensor floorplan, where the pumps and the CCO share 1500 um2.

The mirror bench (benches/mirror.sp) feeds 1 uA into IN and holds OUT at
0.8 V, which is the source voltage of the pump's cascode device when V_INT
is near 0.6 V. The output then sees 0.4 V of source-drain voltage, less
than the source-gate voltage of the diode, which gives the small negative
mean.

3.3 Matching
------------

The table below gives mirror.ratio_error_pct, Iout/Iin - 1, from
``signoff run signoff/primitives.toml`` (signoff 1.6c, extracted netlist,
40 samples at each corner with fixed seeds). The mean and the 3 sigma
spread are taken from the mean plus and minus 3 sigma that signoff
reports for each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - MOS, passives, temperature
     - Mean
     - 3 sigma
     - Limit
   * - tt
     - tt, typ, 27 C
     - -0.17 %
     - 1.12 %
     - within 2 %
   * - slow_cold
     - ss, wcs, -40 C
     - -0.31 %
     - 1.28 %
     - within 2 %
   * - fast_hot
     - ff, bcs, 85 C
     - -0.03 %
     - 1.03 %
     - within 2 %

The worst edge is -1.59 % at slow_cold. The extracted wiring capacitance
is 48.8 fF.

4 Named-part check
==================

The check reads a cell's GDS and fails, naming the part, when a guard ring
or dummy promised by the cell's entry in tafloc/sizing.py is missing, is
placed below the top cell only, or is empty. It runs as
``make check-parts`` on every drawn cell. Two planted faults in
signoff/primitives.toml make the mirror generator leave out its guard ring
and its right dummy, and the check must fail on each.
