LO polyphase layout
===================

The LO polyphase is drawn by layout/venmix_lopoly.py, which reads the device sizes from
netlist/venmix_lopoly.spice and places every shape with klayout.db, from the resistor, MIM plate,
tap and via primitives of layout/primitives.py. The block holds the two
3 pF input couplings with their 10 kohm DC returns and the two RC-CR stages. Every resistor and
capacitor of a stage is a pair of equal units in parallel, so that the pairs can be placed about
one centroid. The GDS is built, never committed::

    /opt/eda/bin/python3 layout/venmix_lopoly.py build/gds/venmix_lopoly.gds
    /opt/eda/bin/python3 layout/render.py build/gds/venmix_lopoly.gds doc/lopoly_layout.png

.. image:: lopoly_layout.png

Floorplan
---------

The block is 115.06 x 101.06 um (11628 um2), with its origin at the bottom centre. Bottom to top
it contains:

- the two coupling plates side by side, with the two DC returns in the gap between them;
- a met2 channel with ap and an;
- the first stage, a row of ten res_high_po strips under a row of ten MIM plates;
- a met2 channel with m1 to m4;
- the second stage, laid out like the first;
- a met2 channel with the four outputs.

Every channel line is 0.3 um wide on a 0.9 um pitch, and every signal line has a VSS line on both
sides. Each resistor's upper head rises on met3 straight into its capacitor's bottom plate, so the
node between them needs no line. The other connections are vertical stubs (met1 for the
resistors' lower heads, met3 from the bottom plates, met4 from the top plates) that cross the
whole channel and land on their line.

Signal lines stop just past the outermost branch. The outputs run on to the edge, the I pair
(IP, IN) to the left and the Q pair (QP, QN) to the right, where the LO buffers connect. All four
output lines are 98.8 um long. The block is closed by a tap and li1 ring on VSS, which every route
crosses on metal. The bottom strip carries VSS on met1 for the DC returns.

Matching
--------

- Each tier has ten columns at an 11.4 um pitch in the order dummy, 1, 2, 3, 4, 4, 3, 2, 1,
  dummy (branch 1 is m1 in the first stage and IP in the second). The two units of a branch sit
  mirrored about the block's axis, so all four branches have their centroid there. Every unit
  has a unit or a dummy on both sides at the same pitch.
- A column holds one resistor unit and one capacitor unit of the same branch, and the stubs of
  every column sit at the same offsets, mirrored with the column.
- The dummy columns are drawn like the others, with every terminal on VSS, and LVS drops them.
- The input plates and their returns are mirrored about the same axis.

In a mirrored row of four branches one pair of neighbours in the phase sequence never meets. Here
it is branch 4 and branch 1 (QP and IP), which couple 0.33 fF against 0.45 to 0.47 fF for the
other three pairs. The pitch is kept at 11.4 um because a tighter row makes that imbalance worse
(the note "Polyphase channel lines load the LO buffers").

Ports
-----

=====  =====  ==============================================================
Port   Layer  Place (um)
=====  =====  ==============================================================
INP    met4   top plate of the left coupling capacitor, centre (-22.0, 20.9)
INN    met4   top plate of the right coupling capacitor, centre (22.0, 20.9)
IP     met2   output line, left edge, y = 93.19
QN     met2   output line, right edge, y = 94.99
IN     met2   output line, left edge, y = 96.79
QP     met2   output line, right edge, y = 98.59
VSS    met1   bottom tap strip, y = 0 to 0.41
=====  =====  ==============================================================

The coupling plates are 38.7 um squares, so the LO pins can land anywhere on them. The inner nets
ap, an and m1 to m4 carry text labels on their lines.

Extracted capacitance
---------------------

From ``signoff extract signoff/venmix_lopoly.toml venmix_lopoly`` (build/extracted/venmix_lopoly.spice,
wiring 644 fF in all). Every coupling is counted on both of its nets. The schematic has no wiring
inside the block, and the top level (netlist/venmix.spice) puts 15 fF on each output as its wire
estimate (cw_lpi, cw_lni, cw_lpq, cw_lnq).

======  =========  =======  ====================  ===============  ==========
Net     Total fF   To VSS   Across its capacitor  To other phases  Schematic
======  =========  =======  ====================  ===============  ==========
IP      26.1       19.3     5.55 (m2)             1.13             15
QP      25.9       19.2     5.53 (m1)             1.08             15
IN      26.0       19.2     5.53 (m4)             1.22             15
QN      26.0       19.1     5.54 (m3)             1.23             15
m1      51.5       42.3     about 14.8 (VSS)      3.30             none
m2      52.2       27.8     14.81 (an)            3.89             none
m3      52.1       42.2     about 14.8 (VSS)      4.03             none
m4      51.5       27.6     14.82 (ap)            3.47             none
======  =========  =======  ====================  ===============  ==========

The fringe of the first-stage plates adds about 14.8 fF across each first-stage capacitor (0.32 pF).
For m1 and m3 that capacitor goes to VSS, so the fringe shows in their VSS figure, and every inner
node carries about 27.6 fF more to VSS. Across each second-stage capacitor (0.11 pF) the fringe adds
5.5 fF. Both move the poles down. ap and an carry 46.7 and 47.7 fF to VSS, mostly from the coupling
plates.

Results
-------

``signoff run signoff/venmix_lopoly.toml`` on the tree of commit 6d4c302 ends SIGNOFF PASS:

- DRC, no violation in the kit's KLayout deck or in Magic's full rules;
- LVS, 36 devices and 7 ports match (the eight dummies dropped as shorted);
- area_um2 11628, wiring_fF 644;
- conversion_gain_extracted from 18.21 dB (ss_cold) to 22.42 dB (ff_cold), against 14 dB;
- the fault tests/faults/lopoly_phase_cross.patch (IP and QP swapped at the second stage) fails LVS.

The chain, with the polyphase extracted and with its schematic, from ``signoff sim
signoff/venmix_lopoly.toml chain_cg --corner tt,ss_hot,ss_cold,ff_cold -j 2`` and the same
command with ``--schematic``. The
LO figures come from ``signoff sim signoff/venmix.toml lo`` at the same corners (schematic) and from
a copy of signoff/venmix.toml with a layout key for venmix_lopoly (extracted). Both were run on the
tree of commit 6cce533 with the LO buffer's head switch, which was not yet committed. The extracted
LO runs still carry the top level's 15 fF on each output beside the block's own 26 fF.

==========  ==============  ==============  ============  ============  ==============  ==============
Corner      cg_db sch       cg_db ext       irr_db sch    irr_db ext    lo_phase sch    lo_phase ext
==========  ==============  ==============  ============  ============  ==============  ==============
tt          21.20           21.04           56.2          55.4          0.060           0.075
ss_hot      19.32           19.10           50.1          45.7          -0.094          -0.056
ss_cold     18.30           18.16           59.0          53.1          -0.098          -0.093
ff_cold     22.48           22.37           55.8          60.8          -0.047          0.034
==========  ==============  ==============  ============  ============  ==============  ==============

At tt the extraction costs 0.17 dB of conversion gain and moves the LO phase error by 0.015
degrees. The buffer gate swing falls from 0.226 to 0.199 V and the swing at the quad from 0.425
to 0.394 V. At ss_hot the I/Q gain error doubles (0.048 to 0.086 dB in the chain, 0.16 to 0.26 dB
in the LO ratio at the quad), which takes the image rejection to 45.7 dB, still 10.7 dB over the
35 dB row.

Open points
-----------

- Wire resistance is not extracted (parasitics "c"). Each output line is about 320 squares of
  met2 from its farther unit to the edge.
- The plate fringe moves both poles down. Trimming the plates by that fringe (8.58 um first-stage
  and 4.98 um second-stage plates, in a scratch copy of the extracted netlist) brought the worst
  LO ratio over the four corners from 0.26 to 0.18 dB, but raised it at tt and ff_cold. The values
  are unchanged until that is decided.
- Once venmix.toml takes this layout, cw_lpi and its three siblings should stand for the route
  from the block's edge to the buffers alone.
- Antenna and density rules were not run, and mismatch was not simulated on the extracted block.
