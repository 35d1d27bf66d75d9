Device voltage in power-down
============================

With EN low every bias current stops, so no resistor in the receiver drops any voltage. At
ff_cold and ff_cold_high the supply is 1.98 V, and every net that a resistor ties to VDD sits at
1.98 V: the quad gates through the LO buffer loads, the IF follower gates through the mixer loads,
the LO pair gates through their bias resistor, and the LNA cascode gate at vddl. Each NMOS gate on
such a net holds the whole supply to its body, 30 mV over the 1.95 V rating. The bias core's gates
at their rails do the same across the core's PMOS mirror, and so do the control logic's own
sky130_fd_sc_hd cells, which run from VDD.

Holding one of those nets 30 mV below VDD takes a current through its pull-up. For a 1.46 kohm
mixer load that is 20 uA, and the four loads alone would need 82 uA against the 10 uA limit of
the hot power-down row, so the two rows cannot both be met with the present supply arrangement. A
switched or regulated supply for the analog blocks would be a change of architecture.

Attempts
--------

All three ran the power bench (`signoff sim signoff/venmix.toml power`) at ff_cold_high, with the
device table that the bench prints after 1 ms of power-down.

#. The first cut opened the start-up string with two stacked 0.5 um PMOS. The node between them
   was lifted above VDD when BIAS_EN fell and did not leak back at -40 C, so it gave 2.069 V, and
   87 of 204 devices held more than 1.95 V (commit 9974be6).
#. One 1 um PMOS now opens the string, so there is no floating mid node. The largest voltage is
   the supply itself, 1.980 V from a quad switch's gate to its body, and 87 of 203 devices hold more
   than 1.95 V (commit 6574c9e). This is the design that is kept.
#. On a scratch copy of 6574c9e, the IB lines and the bias core's NMOS gate were left floating
   instead of pulled to VSS, so that the mirrors' drains sit above VSS. The PMOS mirrors then held
   less, but 73 of 196 devices still held more than 1.95 V, the largest again 1.980 V on a quad
   gate, and the LNA leaked 60 nA because its gate floated up.

The row stays in signoff/pending with its best figure, 1.980 V. It is met at the 1.62 V and
1.8 V corners. The device table is an operating point after the power-down has settled, so the
transitions on EN are not judged by it.

With the LO running
-------------------

The synthesiser may keep the LO running while the receiver sleeps, so the row now reads the
stress bench's power-down state: every enable low, the LO at 0.32 V a side, the device table at
the operating point and 30 ns of LO swing on the quads, the LO pairs and the LNA. With the LO
buffers as they were, the LO took their gates to 2.139 V at ff_cold_high, 159 mV over the supply
(the note "LO buffer gates above the supply in power-down"). The buffers now park their gates and
loads at VSS in power-down. ``signoff sim signoff/venmix.toml stress --corner
tt,ff_cold_high,ss_hot_low`` on the tree of commit 5e4a8ba gives 1.981 V at ff_cold_high, on a
quad switch from gate to drain, where the LO that is left on the quad gates adds 0.5 mV to the
supply. The operating point alone gives 1.980 V. The row stays open with this figure, for the
reason above.
