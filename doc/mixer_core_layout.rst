Mixer core layout
=================

The mixer core is drawn by layout/venmix_mixer_core.py, which reads the device sizes from
netlist/venmix_mixer_core.spice and places every shape and wire itself with klayout.db. The
GDS is built, never committed::

    make layout
    $PYTHON_EXE layout/render.py build/gds/venmix_mixer_core.gds doc/mixer_core_layout.png

.. image:: mixer_core_layout.png

Floorplan
---------

The rows are stacked on one vertical axis, bottom to top:

- the MIM bypass xcgate (30 x 30 um), with its top plate on met4 as cg;
- the replica and reference resistors xrbra, xrrep and xrbrb (5.73 x 1.59 um), each under the
  unit it serves, and the gate resistor xrgate (0.69 x 20 um) upright at the right;
- the common-gate row, with the RF buses on met2 below it and the cg, XN and XP buses above it;
- the switching quad, with the LON, XP and XN buses below it and the LOP and IF buses above it;
- the bleed PMOS row in its n-well, with its XP and XN buses below it and the VDD tap strip above it.

Every bus is met2, 0.30 um wide on a 0.60 um pitch, and strips reach it on met1. Met3 straps at
x = +-13.0 um (XP) and +-13.8 um (XN) join the drain buses of the three rows. vbp climbs the
centre line on met4 from the reference drains to the diode xbd, and two met4 straps at
x = +-17.5 um carry cg from the MIM to the gate bus. Every finger is 2 um wide and 0.15 um long.

Matching
--------

- Quad. One diffusion of 48 fingers in six groups of a d c b b c d a (xswa to xswd), so each
  group is common-centroid for the LO pairs and the IF pairs alike. Each end has a dummy finger on
  its own diffusion, with gate, source and drain on VSS.
- Common-gate pair. Two-finger units of xcgp (A) and xcgn (B) on their own diffusions, in the
  order ABABABABAB, then xbra, xrep and xbrb at the centre, then the mirror image.
- Bleed. xblp, xbln and xbd share one diffusion with every source on VDD. The drains alternate
  XN and XP out from xbd in the middle, mirrored, and end on XP at the left and XN at the right.
- RF and IF entries. Each pair of buses trades places at the row centre through a met3 jumper,
  so RFP and RFN (and IFP and IFN) each run near their row over one half and far over the other.
  LOP and LON sit at the same distance above and below the quad.
- Substrate. Tap and li1 rings on VSS surround the common-gate row and the quad and share the
  strip between them. The n-well tie is on VDD.

The wire capacitance of each pair, from the extracted netlist (every coupling counted on both of
its nets):

======  =======  =======
Pair    P (fF)   N (fF)
======  =======  =======
XP/XN   47.2     46.6
IF      16.3     15.9
LO      12.5     12.5
RF      21.1     20.7
======  =======  =======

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
IB     met2   jog from the replica drain to xrgate, right
VDD    met1   n-well tap strip
VSS    met1   resistor return bar, left
=====  =====  ===================================================

Results
-------

From ``signoff run signoff/venmix_core.toml`` on 2026-12-25, which ended SIGNOFF PASS:

- DRC, 0 errors in the kit's KLayout deck and 0 in Magic's full rules;
- LVS, 17 devices and 9 ports match, the quad dummies dropped as shorted;
- area_um2 2072.5 (36.9 x 56.1 um, of which the MIM takes about half);
- wiring_fF 237.2, of which 105 fF is on cg (93 fF of it to VSS around the MIM, in parallel with
  the bypass);
- faults, quad_swap caught by lvs.

===============  ====================  ===================
Corner           Extracted core (dB)   Schematic core (dB)
===============  ====================  ===================
tt               24.20                 24.91
ss_hot           22.04                 23.08
ss_cold          21.24                 22.34
ff_cold          25.32                 25.69
ss_hot_low       23.31                 23.97
ff_cold_high     24.47                 24.83
===============  ====================  ===================

The extracted column is conversion_gain_extracted (at least 14 dB), from chain_cg in that run. The
schematic column is from ``signoff sim signoff/venmix.toml chain_cg --corner X --schematic`` on the
same day and tree, so it carries the top level's estimates for the core's port nets but none of the
core's inner wiring. The wiring costs 0.4 to 1.1 dB, most at the ss corners, where the common-gate
pair runs the least current and the capacitance at the quad sources takes the largest share of it.

With no mismatch the extracted core gives an IF offset of -1.0 to -1.9 mV at the six corners, where
the schematic gives under 0.002 mV. Capacitance moves no DC level by itself, so this is the small
wiring imbalance of the quad's nets, rectified by the LO drive. It is a tenth of the offset limit.

Open points
-----------

- Wire resistance is not extracted (parasitics "c").
- The XP and XN buses lie side by side, and their coupling (15.5 fF) is the largest term after cg.
- The two end fingers of the bleed row are XP at the left and XN at the right, so that row is not
  quite mirror-symmetric.
- Antenna and density rules were not run.
