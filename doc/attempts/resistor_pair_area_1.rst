======================================================
resistor_pair_area, attempt 1: the signed-off cell
======================================================

The signed-off resistor_pair is two rsil resistors of 68 segments of
0.5 um by 86 um (79.95 kOhm each at 27 C typical), interdigitated, with
one dummy segment per side, 10 of 34 units of each resistor over its
well and a 1 um ptap ring. ``signoff run signoff/primitives.toml``
(signoff 1.6c) measures its bounding box as 97.36 um by 91.44 um,
8902.6 um2, against the 8500 um2 of the row.

The 136 segment bodies alone take 136 x 86 um x 0.68 um = 7953 um2, at
the kit's least rsil width of 0.5 um and the poly space of 0.18 um (the
pitch cannot shrink). Heads, bends, well taps, dummies and the ring
take the other 950 um2.
