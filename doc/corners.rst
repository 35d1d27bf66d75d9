Corners and headroom
====================

VENMIX is judged at six corners in CI. The four of the specification are tt, ss_hot, ss_cold and
ff_cold. Two more are the project's own. A constant-gm bias sets I in proportion to 1/(beta R^2), so
the load drop goes as 1/(beta R) and the mixer stack and the IF sinks have the least headroom at ss,
1.62 V and 85 C with low resistors (ss_hot_low), not at ss_hot. ff at -40 C with high resistors
(ff_cold_high) runs the least current.

Operating points
----------------

The figures below come from chain_cg in ``signoff run signoff/venmix.toml`` on 2026-12-25 (the tree of
commit 3b14a4b), with the mixer core extracted and every other block on its schematic. The load drop and the IF input are means over 50 to 150 ns, the Vds figures the least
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
     - 0.94
     - 0.27
     - 1.53
     - 1.44
     - 0.64
     - 0.70
     - 0.53
   * - ss_hot
     - 3.17
     - 0.82
     - 0.26
     - 1.36
     - 1.24
     - 0.47
     - 0.73
     - 0.35
   * - ss_cold
     - 2.03
     - 0.52
     - 0.21
     - 1.41
     - 1.37
     - 0.52
     - 0.75
     - 0.43
   * - ff_cold
     - 3.80
     - 1.07
     - 0.29
     - 1.69
     - 1.66
     - 0.83
     - 0.65
     - 0.72
   * - ss_hot_low
     - 5.14
     - 1.36
     - 0.35
     - 1.27
     - 1.24
     - 0.41
     - 0.69
     - 0.19
   * - ff_cold_high
     - 2.55
     - 0.73
     - 0.27
     - 1.71
     - 1.72
     - 0.91
     - 0.64
     - 0.79

Every case keeps at least 0.2 V on the common-gate device, 0.25 V on each switch and at most 0.5 V
across each load, and the IF sinks stay saturated. The bias at ss_cold runs at 25 uA against 40 uA at
tt, because colder devices and high resistors both lower a constant-gm current, so the LNA and mixer
run at 55 to 60 percent of their typical currents there and the chain still gives 19.7 dB.

Crossings
---------

``make crossings`` runs every bench once at the crossings of the specification's ranges, outside CI,
through crossings/venmix.toml. The run of 2026-12-25 on the tree of commit 3b14a4b, with the mixer core
extracted, the LO loads behind their supply drop and the shunt across the LNA's load tank, met every
row at every crossing. The CMRR column is the least
of the nominal run and its ten mismatch samples.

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
     - 20.91
     - 14.37
     - 26.7
     - -14.9
     - 1.98
     - 1.104
     - 40.7
     - 1.56
     - 0.36
   * - ff, 1.62 V, 85 C, low R and C
     - 22.04
     - 21.91
     - 27.4
     - -15.2
     - 2.52
     - 1.100
     - 62.6
     - 1.52
     - 0.33
   * - sf, 1.8 V, 27 C
     - 22.50
     - 17.04
     - 28.8
     - -15.7
     - 2.51
     - 1.078
     - 40.2
     - 1.72
     - 0.51
   * - fs, 1.8 V, 27 C
     - 21.98
     - 17.73
     - 26.8
     - -16.5
     - 2.50
     - 1.080
     - 40.6
     - 1.72
     - 0.56

The power row binds at tt only. It is printed here because ss_hot_low (22.6 mW) and the ff crossing
at 1.62 V and 85 C (21.9 mW) come closest to 25 mW.

Device voltages
---------------

The kit rates its 1.8 V devices to 1.95 V across any two terminals. The stress bench takes every
MOSFET's vgs, vds and vbs at the operating point, and the node voltages of the switching quad, the LO
buffer's CML pair and the LNA's two devices through the chain_cg stimulus (0 to 150 ns). The project's
own row device_voltage holds the larger of the two to 1.95 V at every CI corner.

The worst is 1.924 V at ff_cold_high, from drain to body of an IF follower at the operating point,
whose drains sit behind a small supply drop for that reason. Under the LO swing the worst is 1.921 V
there, quad gate to body. Before the LO loads were moved behind their own supply drop, the swing took
the CML pair's gates to 2.060 V and the quad gates to the full rail at that corner. The note on the LO
swing over the device rating gives the cause and the fix.
