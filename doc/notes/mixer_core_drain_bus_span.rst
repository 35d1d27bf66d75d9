Mixer core drain buses short of the row ends
============================================

The first match of the drawn core found 11 nfet_01v8 against 9 in the schematic, with
two extra nets that each held one source/drain. The XP and XN buses above the
common-gate row had been drawn only out to the drain straps, about x = +-14 um, while
the row reaches +-15.9 um, so the drains of the two outer units stayed open. Their
fingers could not merge with the rest of xcgp and xcgn, and LVS counted them apart.

The common-gate drain buses now run the full width of the row. The quad and bleed
buses keep the strap width, since their rows are narrower.
