LNA load re-centred on the bifilar balun
========================================

The LNA's load is a 3.2 nH coil with a MIM across it and a res_high_po shunt, returned to vddl, and
the balun's primary hangs on OUT. The tank and the 360 ohm shunt were chosen when the balun showed
98 - j29 ohm. The bifilar balun shows 63 - j18 ohm in its script and 65.2 - j15.2 ohm in the chain at
tt (both cores loading, read with an AC current into OUT on a scratch configuration). In parallel
form that is 69 ohm with 0.22 pF, so the balun sets most of the load, and the loaded tank's Q is
near 1.

Tank
----

With the earlier MIM (0.89 pF) the whole load at OUT was resistive at 2.427 GHz at tt, and at
2.416 GHz once the low-gain devices were added at x. The MIM is now 20.5 um square (0.85 pF), which
moves that point to 2.452 GHz with the 470 ohm shunt below. At a loaded Q near 1 this is worth only a
few hundredths of a dB. The point moves with the MIM corner, from 2.31 GHz at ss_cold to 2.58 GHz at
ff_cold (the same scratch run on the tree of commit d7bc9aa).

Shunt
-----

The 360 ohm shunt was sized to give 2 dB of surplus gain back as IIP3. Against the bifilar balun it
gives back 1.3 dB. We swept the shunt with the low-gain devices in place, each point through
``signoff sim`` (chain_cg at tt and ss_cold, nf at every corner, model at tt and ff_cold_high) on
the working tree ahead of commit d7bc9aa. The sweep ran with xm3 at 22 fingers and the tank MIM at
20.3 um (0.83 pF, resistive at 2.46 GHz), which moves no figure by more than about 0.1 dB.

.. list-table::
   :header-rows: 1

   * - Shunt
     - cg_db tt (dB)
     - cg_db ss_cold (dB)
     - NF tt (dB)
     - NF ss_hot (dB)
     - IIP3 tt (dBm)
     - IIP3 ff_cold_high (dBm)
   * - 240 ohm
     - 19.61
     - 16.48
     - 2.67
     - 3.87
     - -9.19
     - -10.44
   * - 360 ohm
     - 20.22
     - 16.99
     - 2.54
     - 3.73
     - -9.70
     - -10.89
   * - 720 ohm
     - 20.87
     - 17.54
     - 2.42
     - 3.61
     - -10.25
     - -11.38
   * - None
     - 21.58
     - 18.12
     - 2.30
     - 3.48
     - -10.85
     - -11.91

ss_cold holds the least gain, ss_hot the greatest noise figure and ff_cold_high the lowest IIP3 at
every point. The gain row keeps 2.5 dB or more throughout, so the choice is between the noise figure
row (4.5 dB) and the IIP3 stretch row (-12 dBm). Without a shunt the stretch row keeps 0.09 dB. We
chose 470 ohm (5.73 by 7.1 um), where the two margins meet near 0.85 dB.

Before and after
----------------

Before is the tree of commit bae39b4, after is commit d7bc9aa (0.85 pF, 470 ohm, the low-gain
devices in place, high gain). Each figure is from ``signoff sim signoff/venmix.toml BENCH --corner
CORNER`` at every corner, run on 2026-12-25. IIP3 is the model's, with the transistor two-tone of
the same run in brackets.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, tt
     - After, tt
     - Before, worst
     - After, worst
   * - Conversion gain, worse path (dB)
     - 20.36
     - 20.53
     - 17.08 (ss_cold)
     - 17.24 (ss_cold)
   * - Noise figure of LNA and balun (dB)
     - 2.54
     - 2.49
     - 3.73 (ss_hot)
     - 3.68 (ss_hot)
   * - IIP3 (dBm)
     - -9.83 (-9.70)
     - -9.96 (-9.84)
     - -10.97 (-10.78), ff_cold_high
     - -11.11 (-10.92), ff_cold_high
   * - Input S11 (dB)
     - -16.06
     - -15.84
     - -11.68 (ss_cold)
     - -11.58 (ss_cold)
   * - LNA mu
     - 1.079
     - 1.076
     - 1.062 (ff_cold_high)
     - 1.060 (ff_cold_high)
   * - LNA gain to OUT (dB)
     - 9.85
     - 10.02
     -
     -

The LNA's 3.5 mA does not move. At 360 ohm the low-gain devices cost 0.14 dB of conversion gain at
tt, from the capacitance of the off segment at x, and the larger shunt gives it back.

The planted fault
-----------------

The fault tests/faults/lna_source_coil_shorted.patch wires M1's source to VSS. Regenerated for the
new netlist, it gives these model IIP3s (``signoff sim signoff/venmix.toml model`` on a copy of the
tree of commit d7bc9aa with the patch applied), against the iip3 row's -15 dBm:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot_low
     - ff_cold_high
   * - Model IIP3 (dBm)
     - -14.11
     - -11.83
     - -11.85
     - -16.26
     - -14.55
     - -14.83

The row catches it at ff_cold alone, by 1.26 dB. At tt the fault already stayed above -15 dBm on the
tree of commit bae39b4 (-14.00 dBm, the same run there). With Ls gone the input match is lost too: the s11 bench reads -1.34 to -1.54 dB at every
corner with the fault in place, against the input_s11 row's -8 dB.
