LO buffer gates above the supply in power-down
==============================================

The synthesiser may keep the LO running while the receiver sleeps. With every enable low the
LO buffers' tails stop, so no resistor drops any voltage, and the gate-bias line vgb sits at
VDD through xrgb. The LO swing then rides on VDD at the pair's gates.

Failure
-------

A scratch copy of the stress deck took the operating point with the enables high, dropped
BIAS_EN and RF_EN to 0, took the operating point again and ran 30 ns with the LO at 0.32 V a
side. It ran through ``signoff sim`` at each corner on the schematic, with the netlists of
commit f06bc38. In power-down the gates gp and gn of both buffers peaked at 2.139 V at
ff_cold_high, 2.138 V at ff_cold and 1.957 V at tt, and LOP and LON at 1.990 V at ff_cold_high,
against the 1.95 V rating. The LO took every one of them above the supply.

Cause
-----

Both the loads and the gate bias hang from VDD through resistors, and the only DC path that
pulls them down is the tail current. With the tail off, LOP, LON, vgb, gp and gn all settle at
VDD, and the coupling capacitors add the LO on top.

Fix
---

The buffer has one more port, ENB, which is the RF_EN complement (rf_enb) of venmix_bias:

- a PMOS header, xhead (300 um in 30 fingers, L 0.2 um), opens the load supply when ENB is high.
  At L 0.15 um it would leak 44 nA per um at ff, 1.98 V and 85 C, against 7 pA per um at 0.2 um.
- a small NMOS, xpd, pulls vddlo to VSS when ENB is high.
- a 10 um NMOS, xsh, shorts LOP to LON when ENB is high. Without it the pair's gate-drain
  capacitance still put 9.5 mV of LO on LOP and LON, and the stress bench read 1.9885 V from
  gate to drain on the quad switches at ff_cold_high, 8.5 mV over the supply.
- xrgb now hangs from vddlo instead of VDD, so vgb falls with vddlo and the pair's gates swing
  about VSS. It is shortened from 6 kohm to 4.06 kohm so that vgb stays where it was at every
  corner. The header's own drop (16 ohm at tt, 20 ohm at ss_hot_low) and the supply resistors'
  drop from the 50 uA gate-bias current are both taken off the old value.

ENB sits at 0.05 VDD while the receiver runs, so the header's gate holds 0.95 VDD to its source
and the gates of xpd and xsh hold 0.05 VDD. xsh costs 1.4 percent of the LO swing at tt. No new DC path exists in power-down, because the open
header is the only device between VDD and the pulled-down nets.

Results
-------

From the same scratch deck with the new netlists, at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - gp, gn in power-down (V)
     - LOP, LON in power-down (mV)
     - Tail margin awake (V), before
     - Tail margin awake (V), after
   * - tt
     - -0.154 to 0.154
     - -0.8 to 0.7
     - 0.494
     - 0.500
   * - ss_hot
     - -0.157 to 0.158
     - -1.2 to 0.9
     - 0.280
     - 0.285
   * - ss_cold
     - -0.156 to 0.157
     - -0.7 to 0.7
     - 0.431
     - 0.433
   * - ff_cold
     - -0.154 to 0.155
     - -0.5 to 0.5
     - 0.754
     - 0.760
   * - ss_hot_low
     - -0.155 to 0.155
     - -1.1 to 0.9
     - 0.120
     - 0.121
   * - ff_cold_high
     - -0.156 to 0.156
     - -0.5 to 0.4
     - 0.836
     - 0.844

From ``signoff sim signoff/venmix.toml stress --corner ff_cold_high,tt``, the largest device
voltage in power-down is 1.9805 V at ff_cold_high (1.8007 V at tt), on a quad switch from gate
to drain, so the LO now adds 0.5 mV to the supply where it added 159 mV. The header is a switch and runs in
triode while the receiver runs, as the start-up string's switch does, so the stress bench
leaves it out of the saturation margin, finding its fingers by their nets in the run's netlist. Without it, the least margin of the chain is unchanged at every corner
(0.108 V at ss_hot_low, on the common-gate bias).

The LO common mode falls by the header's drop, from 1.499 to 1.478 V at tt and from 1.218 to
1.180 V at ss_hot_low, at the operating point of the same deck. From ``signoff sim chain_cg lo
--corner tt`` before and after the change, with the mixer cores extracted and the polyphase on
its schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - cg_db (dB)
     - 20.531
     - 20.487
   * - power_mw (mW)
     - 19.300
     - 19.275
   * - lo_swing_v (V)
     - 0.4253
     - 0.4192
   * - lo_phase_deg (deg)
     - 0.061
     - 0.058

From ``signoff sim signoff/venmix.toml power --corner tt,ff_cold,ff_cold_high``, the power-down
supply current is 0.087 uA at tt and 0.689 uA at ff, 1.98 V and 85 C, and the wake-up takes
0.586 us at tt.
