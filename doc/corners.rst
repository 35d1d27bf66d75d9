Corners and headroom
====================

VENMIX is judged at six corners in CI. The four of the specification are tt, ss_hot, ss_cold and
ff_cold. Two more are the project's own. A constant-gm bias sets I in proportion to 1/(beta R^2), so
the load drop goes as 1/(beta R) and the mixer stack and the IF sinks have the least headroom at ss,
1.62 V and 85 C with low resistors (ss_hot_low), not at ss_hot. ff at -40 C with high resistors
(ff_cold_high) runs the least current.

Operating points
----------------

The figures below come from chain_cg in ``signoff run signoff/venmix.toml`` on 2026-12-25, on the
schematic. The load drop and the IF input are means over 50 to 150 ns, the Vds figures the least
over that window, and the sink margin is the follower output less the sink's Vdsat at 150 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - LNA (mA)
     - CG a side (mA)
     - Load drop (V)
     - IF input (V)
     - LO common mode (V)
     - CG Vds least (V)
     - Switch Vds least (V)
     - IF sink margin (V)
   * - tt
     - 3.50
     - 0.98
     - 0.34
     - 1.46
     - 1.51
     - 0.69
     - 0.53
     - 0.47
   * - ss_hot
     - 3.17
     - 0.90
     - 0.37
     - 1.25
     - 1.32
     - 0.52
     - 0.50
     - 0.26
   * - ss_cold
     - 2.03
     - 0.58
     - 0.28
     - 1.34
     - 1.42
     - 0.55
     - 0.62
     - 0.37
   * - ff_cold
     - 3.80
     - 1.05
     - 0.31
     - 1.67
     - 1.73
     - 0.89
     - 0.55
     - 0.71
   * - ss_hot_low
     - 5.14
     - 1.47
     - 0.46
     - 1.16
     - 1.30
     - 0.45
     - 0.46
     - 0.10
   * - ff_cold_high
     - 2.55
     - 0.70
     - 0.27
     - 1.71
     - 1.77
     - 0.95
     - 0.56
     - 0.78

Every case keeps at least 0.2 V on the common-gate device, 0.25 V on each switch and at most 0.5 V
across each load, and the IF sinks stay saturated. The bias at ss_cold runs at 25 uA against 40 uA at
tt, because colder devices and high resistors both lower a constant-gm current, so the LNA and mixer
run at about 60 percent of their typical currents there and the chain still gives 22.7 dB.

Crossings
---------

``make crossings`` runs every bench once at the crossings of the specification's ranges, outside CI,
through crossings/venmix.toml. The run of 2026-12-25 met every row at every crossing, on the
schematic. The stress figures were rerun alone with ``signoff sim crossings/venmix.toml stress``
after the stress bench took in the LO swing, on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Crossing
     - cg_db (dB)
     - power_mw
     - cmrr_min_db
     - s11_max_db
     - nf_max_db
     - mu_min
     - iref_ua
     - device_vmax_v
     - IF sink margin (V)
   * - ss, 1.62 V, -40 C, low R and C
     - 24.23
     - 14.65
     - 32.8
     - -14.8
     - 1.71
     - 1.067
     - 40.7
     - 1.67
     - 0.30
   * - ff, 1.62 V, 85 C, low R and C
     - 25.17
     - 22.03
     - 32.8
     - -15.1
     - 2.22
     - 1.064
     - 62.6
     - 1.62
     - 0.27
   * - sf, 1.8 V, 27 C
     - 25.19
     - 16.89
     - 37.2
     - -15.6
     - 2.25
     - 1.052
     - 40.2
     - 1.81
     - 0.53
   * - fs, 1.8 V, 27 C
     - 25.55
     - 18.17
     - 37.5
     - -16.4
     - 2.24
     - 1.055
     - 40.6
     - 1.81
     - 0.41

The power row binds at tt only. It is printed here because ss_hot_low (23.0 mW) and the ff crossing
at 1.62 V and 85 C (22.0 mW) come closest to 25 mW.

Device voltages
---------------

The kit rates its 1.8 V devices to 1.95 V across any two terminals. The stress bench takes every
MOSFET's vgs, vds and vbs at the operating point, and the node voltages of the switching quad, the LO
buffer's CML pair and the LNA's two devices through the chain_cg stimulus (0 to 150 ns). The project's
own row device_voltage holds the larger of the two to 1.95 V at every CI corner.

At the operating point the worst is 1.924 V at ff_cold_high, from drain to body of an IF follower,
whose drains sit behind a small supply drop for that reason. Under the LO swing the row fails at both
1.98 V corners, with the CML pair's gates at 2.013 V (ff_cold) and 2.060 V (ff_cold_high) and the quad
gates at the full rail. The note on the LO swing over the device rating gives the cause and a fix.
