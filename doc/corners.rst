Corners and headroom
====================

VENMIX is judged at six corners in CI. The four of the specification are tt, ss_hot, ss_cold and
ff_cold. Two more are the project's own. A constant-gm bias sets I in proportion to 1/(beta R^2), so
the load drop goes as 1/(beta R) and the mixer stacks and the IF sinks have the least headroom at ss,
1.62 V and 85 C with low resistors (ss_hot_low), not at ss_hot. ff at -40 C with high resistors
(ff_cold_high) runs the least current.

Operating points
----------------

The figures below come from ``signoff run signoff/venmix.toml`` on the tree of commit 692c0b8 on
2026-12-25, with both mixer cores extracted and every other block on its schematic. The LNA and
common-gate currents are read from the coils, so the common-gate figure is one balun side, which
feeds both cores. The load drop is the larger of the I and Q paths' means over 50 to 150 ns, the Vds
figures the least of both paths over that window, and the IF sink margin the least follower output
less its sink's Vdsat. The LO common mode and the LO tail's margin come from the lo bench of the same
run, and the IF buffer's drain from chain_cg.

.. list-table::
   :header-rows: 1

   * - Corner
     - LNA (mA)
     - CG a side, both cores (mA)
     - Load drop (V)
     - LO common mode (V)
     - CG Vds least (V)
     - Switch Vds least (V)
     - IF sink margin (V)
     - LO tail margin (V)
     - IF buffer drain (V)
   * - tt
     - 3.50
     - 0.93
     - 0.37
     - 1.50
     - 0.64
     - 0.63
     - 0.47
     - 0.49
     - 1.728
   * - ss_hot
     - 3.17
     - 0.81
     - 0.37
     - 1.30
     - 0.47
     - 0.65
     - 0.30
     - 0.28
     - 1.543
   * - ss_cold
     - 2.03
     - 0.51
     - 0.25
     - 1.42
     - 0.54
     - 0.74
     - 0.43
     - 0.43
     - 1.571
   * - ff_cold
     - 3.80
     - 1.08
     - 0.38
     - 1.71
     - 0.84
     - 0.60
     - 0.66
     - 0.75
     - 1.916
   * - ss_hot_low
     - 5.14
     - 1.32
     - 0.45
     - 1.22
     - 0.35
     - 0.65
     - 0.16
     - 0.12
     - 1.522
   * - ff_cold_high
     - 2.55
     - 0.73
     - 0.35
     - 1.76
     - 0.91
     - 0.59
     - 0.73
     - 0.84
     - 1.927

Every case keeps at least 0.2 V on the common-gate devices, 0.25 V on each switch and at most 0.5 V
across each load, and the IF sinks stay saturated. The bias at ss_cold runs at 25 uA against 40 uA at
tt, because colder devices and high resistors both lower a constant-gm current, so the LNA and mixers
run at 55 to 60 percent of their typical currents there and the worse path still gives 17.08 dB.

The LO buffers' supply headers, added with the drawn LO path, lower the LO common mode by their drop
(21 mV at tt and 38 mV at ss_hot_low), and in the sign-off run of commit 7595d23 the LO tails keep
0.50 V of margin at tt and 0.12 V at ss_hot_low, and the worse path gives 16.87 dB at ss_cold.

Saturation
----------

The stress bench reads Vds and Vdsat of every MOSFET at the operating point, and the project's own
row saturation_margin holds the least Vds - Vdsat of every conducting device (at least 1 uA) to
50 mV at every corner, in high gain and in low gain. The start-up sense pair is left out, because it
sinks the pull-up string's few microamps with its drain held near VSS by design, and so are the
switch at the top of that string and the LO buffers' supply headers, which are switches fully on.
The sign-off run of commit 7595d23 gave these least margins, the same in both gains, with 255
conducting devices a corner and the drawn blocks extracted finger by finger:

.. list-table::
   :header-rows: 1

   * - Corner
     - Least margin (V)
     - Device
   * - tt
     - 0.388
     - cgbias, bleed reference unit
   * - ss_hot
     - 0.253
     - cgbias, bleed reference unit
   * - ss_cold
     - 0.244
     - cgbias, bleed reference unit
   * - ff_cold
     - 0.530
     - cgbias, bleed reference unit
   * - ss_hot_low
     - 0.108
     - cgbias, bleed reference unit
   * - ff_cold_high
     - 0.608
     - cgbias, bleed reference unit

The bleed reference units in venmix_cgbias hold the least margin at every corner, because their
drains sit one PMOS Vsg below VDD. The LO buffer tails keep 0.12 V at ss_hot_low (the lo bench of the
same run), where the single path's tail had been in triode (the note "LO buffer tail out of
saturation at 1.62 V").

Crossings
---------

``make crossings`` runs every bench once at the crossings of the specification's ranges, outside CI,
through crossings/venmix.toml, without mismatch samples. The run of 2026-12-26 on the tree of commit
7595d23, with the mixer cores, the polyphase and the LO buffers extracted, met every row at every
crossing (build/crossings.log). cg_db is the worse path. The wake-up and READY columns come from the
power and gain_ready benches with venmix_ctrl co-simulated, and the device voltage and saturation
margin from the stress bench over both gains. The power bench also ran each crossing at 85 C for the
hot power-down row, and at sf and fs the logic's leakage is the leakier of the ss and ff Liberty.

.. list-table::
   :header-rows: 1

   * - Crossing
     - cg_db (dB)
     - power_mw
     - irr_db
     - lo_phase_deg
     - cmrr_min_db
     - s11_max_db
     - nf_max_db
     - mu_min
     - iref_ua
     - device_vmax_v
     - Saturation margin (V)
     - Wake-up (us)
     - READY after wake-up (us)
     - READY after gain change (us)
     - Gain step (dB)
   * - ss, 1.62 V, -40 C, low R and C
     - 18.99
     - 15.98
     - 57.7
     - -0.00
     - 32.5
     - -14.9
     - 1.94
     - 1.098
     - 40.7
     - 1.56
     - 0.16
     - 0.51
     - 0.55
     - 0.26
     - 17.62
   * - ff, 1.62 V, 85 C, low R and C
     - 20.36
     - 24.67
     - 68.2
     - 0.04
     - 32.8
     - -15.2
     - 2.48
     - 1.096
     - 62.6
     - 1.54
     - 0.19
     - 0.59
     - 0.47
     - 0.32
     - 17.77
   * - sf, 1.8 V, 27 C
     - 20.24
     - 19.04
     - 53.0
     - 0.07
     - 37.8
     - -15.4
     - 2.49
     - 1.075
     - 40.2
     - 1.73
     - 0.34
     - 0.53
     - 0.53
     - 0.30
     - 17.36
   * - fs, 1.8 V, 27 C
     - 20.05
     - 19.49
     - 52.7
     - 0.07
     - 37.5
     - -16.2
     - 2.49
     - 1.076
     - 40.6
     - 1.73
     - 0.44
     - 0.69
     - 0.37
     - 0.34
     - 17.49

The power row binds at tt only. It is printed here because ss_hot_low (25.89 mW) and the ff crossing
at 1.62 V and 85 C (24.67 mW) come closest to 25 mW.

Device voltages
---------------

The kit rates its 1.8 V devices to 1.95 V across any two terminals. The stress bench takes every
MOSFET's vgs, vds and vbs at the operating point, and the node voltages of both switching quads, both
LO buffers' CML pairs and the LNA's two devices through the chain_cg stimulus, in three states: high
gain (0 to 150 ns), low gain (0 to 60 ns) and power-down with the LO still running at 0.32 V a side
(0 to 30 ns). The project's own row device_voltage holds the larger of the operating point and the
swing, over both gains, to 1.95 V at every CI corner, and power_down_device_voltage does the same in
power-down. The rows cover the analog devices. The control block's cells run from VDD, and the kit
characterises them only up to 1.95 V.

The worst is 1.926 V at ff_cold_high, from drain to body of an IF follower at the operating point,
whose drains sit behind a small supply drop for that reason. The drop was scaled with the follower
current, or the drain would have reached 1.952 V there. Under the swing the worst is 1.913 V at the
same corner in low gain, from gate to body of the LNA's cascode, and 1.910 V in high gain, from its
drain to body (the stress bench in the sign-off run of commit 7595d23, with the LO path drawn). The
note on the LO swing over the device rating gives the cause and fix of the single path's 2.060 V. In
power-down the worst is 1.981 V at ff_cold and ff_cold_high, 0.5 mV over the supply, which the note
"Device voltage in power-down" explains.
