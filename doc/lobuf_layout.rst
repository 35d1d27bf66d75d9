LO buffer layout
================

The LO buffer is drawn by layout/venmix_lobuf.py, which reads the device sizes from
netlist/venmix_lobuf.spice and places every shape and wire with klayout.db, from the device
primitives of layout/primitives.py. One cell serves both
xlobufi and xlobufq. The GDS is built, never committed::

    /opt/eda/bin/python3 layout/venmix_lobuf.py build/gds/venmix_lobuf.gds
    /opt/eda/bin/python3 layout/render.py build/gds/venmix_lobuf.gds doc/lobuf_layout.png 600

.. image:: lobuf_layout.png

Floorplan
---------

Everything is stacked on one vertical axis, bottom to top:

- the two 1 pF coupling capacitors side by side, 2.9 um apart, with the 20 kohm bias resistors
  running up beside their outer edges;
- the tail row, with the reference unit at its left end and the gate-bias unit at its right end,
  its substrate tap below and the IB bar above;
- the CML pair, with the gn bar below it and the gp, LON and LOP buses above it;
- the gate-bias line vgb on met2, the two 450 ohm loads, the load supply line vddlo and the two
  supply resistors;
- the PMOS header in its n-well, with the ENB bar below it and the VDD tap on top;
- the 2 pF load-supply capacitor.

The 4.06 kohm gate-bias resistor stands to the right of the tail and pair rows. The power-down
pull-down sits on the ENB bar at the left, and the LOP to LON short stands left of the loads,
with its gate taken up to the ENB bar on met3. A met3 riser at the left edge carries VSS
from the tail row's tap to the pull-down and to the bottom plate of the load-supply capacitor.
gp and gn rise on met3 from the inner corners of the coupling plates.

Matching
--------

- Pair. One diffusion of 20 fingers of 4 um, with the drain strips in the order A B B A A B B A A
  B (A on LON for xinp, B on LOP for xinn) and the tail on every other strip. The two centroids
  are 0.18 um apart, one fifth of the drain pitch. Each end has a dummy finger on its own diffusion, tied to VSS.
- Tail. The 20 tail fingers, the reference and the gate-bias unit share one row of 10 um
  fingers at L 0.5 um, every gate on IB, with a dummy at each end.
- Loads, coupling capacitors and bias resistors are each a mirrored pair about the cell's axis.

Ports
-----

The cell is 53.68 by 106.95 um (5740.8 um2). Places are from the lower left corner.

=======  =====  ===============
Port     Layer  Place (um)
=======  =====  ===============
LOINP    met4   13.94, 11.80
LOINN    met4   39.74, 11.80
LOP      met2   31.28, 43.72
LON      met2   22.40, 43.12
IB       met2   1.84, 36.67
ENB      met2   14.81, 61.41
VDD      met1   26.84, 72.74
VSS      met1   26.84, 25.14
=======  =====  ===============

The inner nets gp, gn, tail, vddlo and vgb are labelled, so the extraction keeps their names.

Results
-------

``signoff run signoff/venmix_lobuf.toml -j 2`` ends SIGNOFF PASS in 2 min 41 s: DRC clean in
the kit's KLayout deck and in Magic's full rules, LVS matched, and the planted fault
(tests/faults/lobuf_pair_cross.patch) caught by LVS. The conversion gain with both buffers
extracted is 20.95 dB at tt, 18.94 dB at ss_hot, 18.01 dB at ss_cold, 22.32 dB at ff_cold,
20.11 dB at ss_hot_low and 21.31 dB at ff_cold_high.

Wire capacitance from build/extracted/venmix_lobuf.spice, each coupling counted on both of its
nets:

======  ==========  ==============================================
Net     Total (fF)  Largest parts (fF)
======  ==========  ==============================================
LOP     16.1        tail 6.27, LON 3.99, VSS 2.60, vgb 1.42
LON     14.8        tail 6.27, LOP 3.99, gp 2.21, VSS 1.58
gp      63.4        LOINP 43.7, VSS 12.8, LON 2.21, tail 1.53
gn      63.0        LOINN 43.7, VSS 12.3, tail 2.90, IB 1.54
======  ==========  ==============================================

The 43.7 fF between each top plate and its gate net is fringe beside the 1 pF capacitor. The gp
bus runs beside the LON bus, so xinp sees 2.2 fF more gate-to-drain coupling than xinn does.
Both instances share the asymmetry, so it does not enter the I/Q phase.

Schematic against extraction at tt. The chain figures come from the sign-off run and from
``signoff sim signoff/venmix_lobuf.toml chain_cg --corner tt --schematic``, with the mixer cores
and the polyphase on their schematic. The LO figures come from ``signoff sim signoff/venmix.toml
lo --corner tt``, with the mixer core and the polyphase drawn, and from the same bench with the
buffer's layout key added as well:

==================  =========  =========
Figure              Schematic  Extracted
==================  =========  =========
cg_db (dB)          21.18      20.95
irr_db (dB)         56.1       55.0
lo_swing_v          0.389      0.349
lo_phase_deg        0.074      0.062
lo_gate_swing_v     0.199      0.182
lo_tail_margin_i_v  0.500      0.500
==================  =========  =========

The extracted gate nets carry about 15 fF each to VSS and the tail, which loads the polyphase
and takes 9 percent off the gate swing, and the quad's LO swing falls by 10 percent with it.

Power-down
----------

The buffer takes ENB, the RF_EN complement from the bias block. ENB high opens the PMOS header
and pulls vddlo to VSS, the gate-bias line follows it and a small NMOS shorts LOP to LON. The LO
then swings the pair's gates about VSS, and no node that the LO reaches sits at VDD. The header is 300 um at L 0.2 um, 16 ohm
at tt and 20 ohm at ss_hot_low, and it lowers the LO common mode by its drop (21 mV at tt). It
adds 0.2 nA to the power-down current at ff, 1.98 V and 85 C, and the cell grows by its row and
tap, about 13 um in height. The note "LO buffer gates above the supply in power-down" has the figures.
