Corners and headroom
====================

VENMIX is judged at six corners in CI. The four of the specification are tt, ss_hot, ss_cold and
ff_cold. Two more are the project's own. A constant-gm bias sets I in proportion to 1/(beta R^2), so
the load drop goes as 1/(beta R) and the mixer stack and the IF sinks have the least headroom at ss,
1.62 V and 85 C with low resistors (ss_hot_low), not at ss_hot. ff at -40 C with high resistors
(ff_cold_high) runs the least current.

Operating points
----------------

The figures below come from chain_cg in ``signoff run signoff/venmix.toml`` within ``.ci/run`` on a
clean clone of commit b237d80 on 2026-12-25, with the mixer core extracted and every other block on
its schematic. The load drop and the IF input are means over 50 to 150 ns, the Vds figures the least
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
     - 0.97
     - 0.30
     - 1.50
     - 1.42
     - 0.63
     - 0.66
     - 0.51
   * - ss_hot
     - 3.17
     - 0.84
     - 0.29
     - 1.33
     - 1.22
     - 0.46
     - 0.69
     - 0.32
   * - ss_cold
     - 2.03
     - 0.53
     - 0.23
     - 1.39
     - 1.37
     - 0.52
     - 0.73
     - 0.42
   * - ff_cold
     - 3.80
     - 1.12
     - 0.32
     - 1.66
     - 1.65
     - 0.83
     - 0.62
     - 0.70
   * - ss_hot_low
     - 5.14
     - 1.38
     - 0.36
     - 1.26
     - 1.12
     - 0.34
     - 0.70
     - 0.19
   * - ff_cold_high
     - 2.55
     - 0.75
     - 0.29
     - 1.69
     - 1.70
     - 0.90
     - 0.62
     - 0.77

Every case keeps at least 0.2 V on the common-gate device, 0.25 V on each switch and at most 0.5 V
across each load, and the IF sinks stay saturated. The bias at ss_cold runs at 25 uA against 40 uA at
tt, because colder devices and high resistors both lower a constant-gm current, so the LNA and mixer
run at 55 to 60 percent of their typical currents there and the chain still gives 19.5 dB.

Saturation
----------

The stress bench reads Vds and Vdsat of every MOSFET at the operating point, and the project's own
row saturation_margin holds the least Vds - Vdsat of every conducting device (at least 1 uA) to
50 mV at every corner. Only the start-up sense pair is left out, because it sinks the pull-up
string's few microamps with its drain held near VSS by design. The same run as above gave these
least margins, 143 devices a corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Least margin (V)
     - Device
   * - tt
     - 0.458
     - bias, beta-multiplier pair
   * - ss_hot
     - 0.248
     - LO buffer tail
   * - ss_cold
     - 0.269
     - bias, beta-multiplier pair
   * - ff_cold
     - 0.590
     - bias, beta-multiplier pair
   * - ss_hot_low
     - 0.082
     - LO buffer tail
   * - ff_cold_high
     - 0.615
     - bias, beta-multiplier diode

The LO buffer's tail left saturation at ss_hot_low before its mirror units and CML pair were widened
(the note "LO buffer tail out of saturation at 1.62 V").

Crossings
---------

``make crossings`` runs every bench once at the crossings of the specification's ranges, outside CI,
through crossings/venmix.toml. The run of 2026-12-25 on the tree of commit b237d80, with the mixer core
extracted, met every row at every crossing. The CMRR column is the least of the nominal run and its
ten mismatch samples.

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
     - Saturation margin (V)
   * - ss, 1.62 V, -40 C, low R and C
     - 21.28
     - 14.49
     - 27.5
     - -14.8
     - 1.99
     - 1.104
     - 40.7
     - 1.56
     - 0.34
     - 0.21
   * - ff, 1.62 V, 85 C, low R and C
     - 22.48
     - 22.47
     - 27.6
     - -15.1
     - 2.53
     - 1.100
     - 62.6
     - 1.52
     - 0.31
     - 0.18
   * - sf, 1.8 V, 27 C
     - 22.62
     - 17.28
     - 29.3
     - -15.7
     - 2.54
     - 1.078
     - 40.2
     - 1.72
     - 0.48
     - 0.42
   * - fs, 1.8 V, 27 C
     - 22.13
     - 17.87
     - 27.5
     - -16.3
     - 2.53
     - 1.080
     - 40.6
     - 1.72
     - 0.53
     - 0.43

The power row binds at tt only. It is printed here because ss_hot_low (23.5 mW) and the ff crossing
at 1.62 V and 85 C (22.5 mW) come closest to 25 mW.

Device voltages
---------------

The kit rates its 1.8 V devices to 1.95 V across any two terminals. The stress bench takes every
MOSFET's vgs, vds and vbs at the operating point, and the node voltages of the switching quad, the LO
buffer's CML pair and the LNA's two devices through the chain_cg stimulus (0 to 150 ns). The project's
own row device_voltage holds the larger of the two to 1.95 V at every CI corner.

The worst is 1.924 V at ff_cold_high, from drain to body of an IF follower at the operating point,
whose drains sit behind a small supply drop for that reason. Under the LO swing the worst is 1.924 V
there, quad gate to body, since the wider CML pair of the LO buffer steers its tail more fully.
Before the LO loads were moved behind their own supply drop, the swing took the CML pair's gates to
2.060 V and the quad gates to the full rail at that corner. The note on the LO swing over the device
rating gives the cause and the fix.
