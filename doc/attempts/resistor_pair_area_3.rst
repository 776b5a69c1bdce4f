======================================================
resistor_pair_area, attempt 3: other segment lengths
======================================================

The heads and bends of a segment take about 5.4 um of the cell's height,
so longer segments carry fewer of them. Two foldings of the same
resistance were drawn with the 0.78 um ring of attempt 2, with the
command of attempt 2 and the segment count and length changed:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Segments and length
     - Bounding box
     - Area
   * - 34 segments of 172 um
     - 50.68 um by 177.00 um
     - 8970.4 um2
   * - 136 segments of 43 um
     - 189.40 um by 48.00 um
     - 9091.2 um2

Both are larger than attempt 2. Halving the heads saves about as much as
the longer sides of the ring and of its clearance add. Their DRC and LVS
were not run.

At R0 = 80 kOhm the row is therefore out of reach. The bodies alone take
7953 um2, and what the three attempts add around them is 867 um2 at
least, so the line of 8500 um2 holds only for R0 below about 77 kOhm.
R0 is set by the filter study of the issue Sensor 1.
