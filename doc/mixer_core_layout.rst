Mixer core layout
=================

The mixer core is drawn by layout/venmix_mixer_core.py, which reads the device sizes from
netlist/venmix_mixer_core.spice and places every shape and wire itself with klayout.db, from the
finger rows, taps and vias of layout/primitives.py, which the LO blocks' scripts share. The
same cell serves the I and the Q path. The common-gate bias, the bleed reference and the gate
bypass live in venmix_cgbias outside the core, so the core holds transistors only. The GDS is
built, never committed::

    make layout
    $PYTHON_EXE layout/render.py build/gds/venmix_mixer_core.gds doc/mixer_core_layout.png

.. image:: mixer_core_layout.png

Floorplan
---------

The rows are stacked on one vertical axis, bottom to top:

- the common-gate row, with the RF buses on met2 below it and the CG, XN and XP buses above it;
- the switching quad, with the XP and XN buses, a VSS shield and LON below it, and LOP, a VSS
  shield and the two IF buses above it;
- the bleed PMOS row in its n-well, with its XP and XN buses below it, the VBP bar above it and
  the VDD tap strip on top.

Every bus is met2, 0.30 um wide on a 0.60 um pitch, and strips reach it on met1. Met3 straps at
x = +-5.4 um (XP) and +-4.5 um (XN) join the drain buses of the three rows, placed clear of the
exit vias on every bus. Every finger is 2 um wide. The quad and common-gate fingers are 0.15 um
long and the bleed fingers 0.5 um, the lengths that the netlist names. The bleed row is therefore
21.1 um long against 16.4 um for the rows below it, and it sets the width of the cell.

Matching
--------

- Quad. Four islands of six fingers, in the order bcdabc, dabcda, adcbad, cbadcb (a to d for
  xswa to xswd), mirrored about the row centre. Every switch has its centroid at the centre,
  and each has two fingers at an island end, two next to an end and two in the middle, so the
  length-of-diffusion stress is alike for all four. Each end of the row has a dummy finger on
  its own diffusion with gate, source and drain on VSS.
- Common-gate pair. Ten two-finger units of xcgp (A) and xcgn (B), each on its own diffusion,
  in the order A B A B B, gap, A A B B A. Five units a side cannot be mirrored, and this order
  puts both centroids at the row centre (A at -4.5, -2.5, 0.5, 1.5 and 4.5 unit pitches, B at
  the negatives).
- Bleed. xblp and xbln share one diffusion with every source on VDD and the drains XP and XN by
  turns. With thirteen fingers a side each device keeps one end drain, which leaves the two
  centroids 0.062 um apart at the 0.8 um gate pitch.
- RF and IF entries. Each pair of buses trades places at the row centre through a met3 jumper,
  so RFP and RFN (and IFP and IFN) each run near their row over one half and far over the other.
  A 0.60 um gap at the centre of the common-gate row keeps the inner RF strips clear of the
  jumper's met2 riser.
- LO. LOP lands on the inner source strips of each island, one XP and one XN by turns, and LON
  on every drain strip, six IFP and six IFN. A VSS shield on met2 separates LON from the XP and
  XN buses, and another separates LOP from the IF buses. Both shields drop onto the side tap
  strips.
- Substrate. Tap and li1 rings on VSS surround the common-gate row and the quad and share the
  strip between them. The n-well tie is on VDD.

Ports
-----

=====  =====  ===================================================
Port   Layer  Place
=====  =====  ===================================================
RFP    met2   near RF bus, left end
RFN    met2   near RF bus, right end
LOP    met2   bus above the quad, left end
LON    met2   bus below the quad, left end
IFP    met2   near IF bus, left end
IFN    met2   near IF bus, right end
CG     met2   gate bus above the common-gate row, left end
VBP    met2   bar over the bleed gates, centre
VDD    met1   n-well tap strip
VSS    met1   bottom tap strip
=====  =====  ===================================================

Results
-------

From ``signoff run signoff/venmix_core.toml --only drc,lvs,pex --out build/signoff/layout2-core -j 1``
on the tree of commit 65b2c14, which draws the bleed at 0.5 um. The sign-off run on the tree of
commit 692c0b8 gives the same area and an LVS match:

- DRC, no violation in the kit's KLayout deck or in Magic's full rules;
- LVS, 8 devices and 10 ports match (72 fingers drawn, the two quad dummies dropped as shorted);
- area_um2 399.2 (21.44 x 18.62 um), up from 305.4 with 0.15 um bleed fingers;
- wiring_fF 94.4, up from 88.1.

The wire capacitance of each pair, from that run's extracted netlist (every coupling counted on
both of its nets):

======  =======  =======
Pair    P (fF)   N (fF)
======  =======  =======
XP/XN   28.4     28.9
IF      10.0     9.9
LO      7.4      8.0
RF      9.7      9.1
======  =======  =======

The longer bleed row adds little at the quad sources. Its wider gate pitch takes about 1.5 fF of
VDD coupling off each of XP and XN, and its longer XP and XN buses add 0.56 fF between them. Most
of the rise in the total lies between VDD, VSS and VBP.

The LO couplings into the quad's source and drain nets, from the same netlist:

==========  ==========  ==========  ==========  ==========
Coupling    XP (fF)     XN (fF)     IFP (fF)    IFN (fF)
==========  ==========  ==========  ==========  ==========
LON         1.36        1.44        0.46        0.46
LOP         0.61        0.69        0.99        0.91
==========  ==========  ==========  ==========  ==========

What self-mixes at a source node is the difference of its LON and LOP couplings, 0.751 fF at XP
and 0.750 fF at XN. In the full-size core of commit 00f0edb, re-extracted with
``signoff extract signoff/venmix_core.toml venmix_mixer_core`` in a scratch copy of that commit,
LON ran beside the XP bus alone (LON to XP 4.10 fF, to XN 1.84 fF, LOP to XP 0.81 fF, to XN
0.93 fF), a difference of 3.29 fF at XP against 0.91 fF at XN, which gave the -1.6 mV IF offset
of that design.

The chain at tt, from ``signoff sim signoff/venmix.toml chain_cg --corner tt --out
build/signoff/layout2-chain -j 1`` (extracted core in both paths) and the same command with
``--schematic`` (build/signoff/layout2-chain-sch), both on the tree of commit 65b2c14, with the
0.5 um bleed but the six-unit bleed reference and 1.73 kohm loads that came before. The sign-off
run on the tree of commit 692c0b8, with five units and 1.46 kohm, gives 20.36 and 20.38 dB:

=================  ==============  ==============
Figure             Extracted core  Schematic core
=================  ==============  ==============
cg, I path (dB)    20.50           21.02
cg, Q path (dB)    20.54           21.06
IF offset, I (mV)  0.001           0.000
IF offset, Q (mV)  0.002           0.000
I/Q gain (dB)      0.041           0.042
I/Q phase (deg)    0.113           0.082
irr (dB)           51.9            52.1
power (mW)         18.85           18.85
=================  ==============  ==============

The schematic column carries the top level's estimates for the core's port nets but none of the
core's inner wiring, which costs 0.5 dB of gain at tt. Most of it is the capacitance at the quad
sources, about 28 fF on each of XP and XN, of which 8.7 fF lies between them.

Open points
-----------

- Wire resistance is not extracted (parasitics "c").
- The XP and XN buses lie side by side in each of the three rows, and their coupling (8.7 fF) is
  the largest single term.
- The bleed row is 4.7 um longer than the rows below it. Folding it into two rows would bring the
  cell back to about 16.4 um wide, but it needs a two-dimensional common centroid for the bleed
  pair and longer drain straps.
- The extracted chain was run at tt only. The other corners have not been run on this drawing.
- Antenna and density rules were not run.
