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

Proposed fix
------------

Both parts are needed. A trial on a copy of the LO buffer (not in the netlist) added:

- three 158 ohm res_high_po strips (53 ohm) from VDD to a local supply for the two loads, with a 2 pF
  MIM to VSS, as on the IF followers' drains
- a 0.25 pF MIM between the pair's gates, which halves the gate swing with the 0.5 pF input couplings

The gate bias stayed on VDD, to keep the tail's headroom at ss_hot_low. The trial gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - device_vmax_v (V)
     - Worst
     - cg_db (dB)
   * - tt
     - 1.723
     - IF follower drain to body
     - 24.91
   * - ss_hot
     - 1.539
     - IF follower drain to body
     - 23.07
   * - ss_cold
     - 1.569
     - IF follower drain to body
     - 22.33
   * - ff_cold
     - 1.912
     - IF follower drain to body
     - 25.69
   * - ss_hot_low
     - 1.516
     - IF follower drain to body
     - 23.96
   * - ff_cold_high
     - 1.924
     - IF follower drain to body
     - 24.82

The swung devices then peak at 1.922 V (quad gate to body at ff_cold_high). The gain at tt falls from
25.39 to 24.91 dB, 0.36 dB of it from the gate capacitor. At ss_hot_low the LO common mode falls from 1.30
to 1.24 V and the common-gate device keeps 0.40 V, against the 0.2 V that it needs. The fix is not in the
netlist yet, so device_voltage still fails at ff_cold and ff_cold_high.
