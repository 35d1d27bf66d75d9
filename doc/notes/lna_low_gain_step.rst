LNA low-gain step set by the ripple on vddl
===========================================

In low gain the LNA's cascode is split. xm2 (4 fingers) stays on OUT, xm2b (the other 66 of
M1's 70) turns off, and xm3 (20 fingers, drain on vddl) turns on, so most of M1's signal current
leaves through vddl instead of the load. M1, its match and its distortion are untouched. The first
cut sized the split by width alone and missed its step by 2 dB.

Failure
-------

The first cut had 4 fingers on OUT and 26 on vddl, for 20 log10(30/4) = 17.5 dB, with every
cascode gate that is on in both modes tied to vddl as before. At tt the LNA's gain to OUT fell
from 9.73 to -9.88 dB, a step of 19.6 dB.

Cause
-----

The steered current returns through the 10 pF on vddl, 6.5 ohm at 2.45 GHz. In low gain that is
6.5 times the current in the load, and the ripple on vddl came to 1.03 times the swing at OUT. It
reaches OUT through the tank, and with xm2's gate on vddl it also drives the one cascode that feeds
OUT. Four runs at tt, each the s11 deck with probes added (a scratch configuration through
``signoff sim``, on the working tree ahead of commit d7bc9aa, 360 ohm shunt and 0.89 pF tank):

.. list-table::
   :header-rows: 1

   * - Case
     - Step at OUT (dB)
     - vddl ripple over OUT swing, low gain
   * - First cut, gate of xm2 on vddl
     - 19.60
     - 1.03
   * - xm3's drain on the ideal VDD source instead of vddl
     - 17.57
     - 0.05
   * - Gate of xm2 on vddl through 10 kohm and 1 pF (vcg)
     - 19.03
     - 0.96
   * - As above, with 20 pF on vddl
     - 18.64
     - 0.47

With the steered current off vddl the step is the width ratio, so the ratio itself is sound. Doubling
the decoupling took only 0.4 dB for 10 pF more MIM.

Fix
---

- The gate of xm2 moves to vcg, vddl filtered by 10 kohm and 1 pF. The gates of xm2b and xm3 come
  from static inverters on vddl and are bypassed to VSS by 2 pF and 1 pF.
- The rest of the ripple is taken into the ratio. xm3 falls from 26 to 20 fingers, which also trims
  the capacitance that it adds at x in high gain.
- vddl keeps its 10 pF. The step then depends on that decoupling, so the drawn LNA must keep the
  steered current's return to the vddl plates short.

With 4 and 20 fingers and the re-centred load (the note "LNA load re-centred on the bifilar
balun"), ``signoff sim signoff/venmix.toml chain_low`` at every corner on the tree of commit d7bc9aa
gives a step from 16.89 dB (ff_cold_high) to 17.93 dB (ss_hot_low), the same on both paths within
0.001 dB.

In low gain the 24 fingers carry M1's current at a higher Vgs, so x falls by about 0.1 V. M1's Vds
drops from 0.80 to 0.71 V at tt, and its current from 3.50 to 3.32 mA. The step and the low-gain
figures include this.

Select inverter in low gain
---------------------------

LOW_GAIN swings to VDD, and at first the select inverter's input devices took it directly: in low
gain at ff_cold and ff_cold_high, xhgn saw 1.98 V from gate to body and xhgp 1.98 V from gate to
drain, over the 1.95 V of the own row device_voltage, which the stress bench then read in high gain
only (the stress deck with ``low_gain=1`` on a scratch configuration, tree of commit d7bc9aa).

The inverter now takes LOW_GAIN from a tap at 0.95 of its level, as the bias enables do, and the
stress bench judges low gain as one of its states, so the device voltage and saturation rows cover
both gains at every corner. ``signoff sim signoff/venmix.toml stress --corner
tt,ff_cold_high,ss_hot_low`` on the tree of commit 5e4a8ba gives 1.880 V on xhgn and 1.912 V on
xhgp, xlgn and xlgp at ff_cold_high in low gain. The largest voltage in low gain is 1.926 V on an IF
follower, the same as in high gain, and the least saturation margin is 0.108 V at ss_hot_low in
both gains.
