======================================================
resistor_pair_area, attempt 2: the narrowest ring
======================================================

The ring was drawn at the kit's least ptap width of 0.78 um instead of
1 um, with every other size of the signed-off cell kept. The command was
run from the root of the clone with KLAYOUT_PATH set to the kit's
klayout folder::

    klayout -zz -r tests/cases/draw_variant.py -rd kind=resistors \
        -rd resistor=rsil -rd w=0.5 -rd l=86 -rd segments=68 \
        -rd pattern=interdigitated -rd dummies=1 -rd well_fraction=0.3 \
        -rd ring=ptap -rd ring_width=0.78 -rd out=a1.gds -rd name=a1

The bounding box read from the GDS with klayout.db is 96.92 um by
91.00 um, 8819.7 um2, still 3.8 % over the row. This is the best figure
of the three attempts. Its DRC and LVS were not run, because the figure
misses the row in any case.
