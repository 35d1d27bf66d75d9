LO swing over the device rating
===============================

The stress bench now reads the terminal voltages of the switching quad, the LO buffer's CML pair and
the LNA devices through the chain transient (RF at -40 dBm, LO at 0.32 V peak, 0 to 150 ns), besides
the operating point of every MOSFET. At both 1.98 V corners the LO swing takes devices over the kit's
1.95 V. Figures from ``signoff sim signoff/venmix.toml stress --corner X`` on 2026-12-25, on the
schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Operating point (V)
     - Swing (V)
     - Worst device under swing
   * - tt
     - 1.723
     - 1.808
     - quad gate to body, LO pair drain to body
   * - ss_hot
     - 1.539
     - 1.627
     - quad gate to body, LO pair drain to body
   * - ss_cold
     - 1.569
     - 1.718
     - LO pair (xinn) gate to body
   * - ff_cold
     - 1.912
     - 2.013
     - LO pair (xinn) gate to body
   * - ss_hot_low
     - 1.517
     - 1.622
     - quad gate to body, LO pair drain to body
   * - ff_cold_high
     - 1.924
     - 2.060
     - LO pair (xinn) gate to body

The quad gates and the LO pair's drains share LOP and LON, so they read the same voltage.

Cause
-----

There are two causes, and both follow VDD:

- The CML pair switches fully, so the off side's load carries no current and LOP or LON rises to VDD,
  with about 10 mV of overshoot. That puts 1.988 V (ff_cold) and 1.991 V (ff_cold_high) from the quad's
  gates and the pair's drains to the substrate.
- The pair's gate bias sits one 6 kohm drop below VDD so that it tracks the output common mode, and
  the LO adds 0.30 V peak on it. The gates reach 2.013 V at ff_cold and 2.060 V at ff_cold_high, where
  high resistors and the constant-gm bias give the smallest drop.

Because a constant-gm current goes as 1/R, every IR drop is smallest at ff_cold_high, and a drop sized
there alone is twice as large at ss_hot_low, where the LO common mode and the tail have the least room.

Fix
---

Both parts were needed, and both are now in the LO buffer:

- three 158 ohm res_high_po strips (53 ohm) from VDD to a local supply for the two loads, with a 2 pF
  MIM to VSS, as on the IF followers' drains
- a 0.25 pF MIM between the pair's gates, which halves the gate swing with the 0.5 pF input couplings

The gate bias stays on VDD, to keep the tail's headroom at ss_hot_low. A trial on a copy first gave
the same figures as the netlist now does. From ``signoff run signoff/venmix.toml`` on 2026-12-25 at
commit 78c5055, with the mixer core still on its schematic (the cg_db at ss_hot, ss_hot_low and
ff_cold_high read again with ``signoff sim`` at that commit):

.. list-table::
   :header-rows: 1

   * - Corner
     - device_vmax_v (V)
     - Swing alone (V)
     - cg_db (dB)
     - LO common mode (V)
   * - tt
     - 1.723
     - 1.717
     - 24.90
     - 1.44
   * - ss_hot
     - 1.539
     - 1.530
     - 23.07
     - 1.24
   * - ss_cold
     - 1.569
     - 1.569
     - 22.33
     - 1.37
   * - ff_cold
     - 1.912
     - 1.906
     - 25.69
     - 1.66
   * - ss_hot_low
     - 1.516
     - 1.508
     - 23.96
     - 1.24
   * - ff_cold_high
     - 1.924
     - 1.922
     - 24.82
     - 1.72

The operating point now sets the row at every corner (an IF follower, drain to body). The gain at tt
fell from 25.39 to 24.90 dB, 0.36 dB of it from the gate capacitor. The lower LO common mode also
lowers the quad's sources, so the bleed PMOS, with its short channel, takes more of the common-gate
current and the load drop at tt falls from 0.34 to 0.27 V. At ss_hot_low the common-gate device keeps
0.40 V against the 0.2 V that it needs, and the IF sink margin there rises from 0.10 to 0.16 V.
