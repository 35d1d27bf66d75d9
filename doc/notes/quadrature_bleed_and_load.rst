Quadrature mixer bleed, load and image rejection under mismatch
===============================================================

Each quadrature core runs half the single path's common-gate current, with thirteen 2 um PMOS bleed
units a side set from the shared reference in venmix_cgbias, and each path has its own load. The
first cut of these blocks simulated, but three of its values were not what their comments said,
and the image rejection missed its mismatch row.

Failure
-------

Runs of ``signoff sim signoff/venmix.toml chain_cg --schematic`` and of a scratch operating-point
deck on the first-cut frame, at tt:

- The load resistors (res_high_po, 2.85 um by 13.3 um) measured 1.66 kohm, not 1.8 kohm, because
  the heads do not scale with length. The gain per path was 21.16 dB.
- The replica's source resistor (5.73 um by 0.8 um) measured 118 ohm, not 107 ohm.
- The bleed ran at 28.5 uA a unit and 0.79 of the pair's current, not 25 uA and 0.65. The bleed
  units sit at a higher Vsd than the reference diode, and at L 0.15 um that adds about 12 percent.

With the load and bleed corrected (1.81 kohm, bleed about 0.62 of the pair), the gain was 21.94 dB
at tt. Over ten mismatch samples at tt (``signoff sim signoff/venmix_core.toml chain_cg --corner tt
--schematic --samples 10``) the least image rejection was 29.98 dB, sample 9, against the 30 dB row.

Cause
-----

The IF phase error under mismatch came from the cores, not from the LO path. In the same ten
samples the LO phase error at the quad gates was within 0.75 degrees, while the IF phase error
reached 2.67 degrees (sample 4) and 2.55 degrees (sample 9), with 0.33 and 0.39 dB of gain error.

The switches carry the pair's current less the bleed, so a mismatch in the pair or the bleed current
is magnified in the switch current by 1 / (1 - bleed ratio). The switch transconductance sets the
pole at the quad sources, whose phase at 2.45 GHz goes straight into the IF phase. Adding 10 uA to
one core's bleed in a scratch run moved the IF phase error by 0.57 degrees and the gain by 0.003 dB.

Fix
---

The bleed reference diode now has six units instead of five, so the bleed is about 0.55 of the pair.
The larger load current would put the load drop over 0.5 V at ss_hot_low, so the load was shortened
to 13.9 um (1.73 kohm at tt). With five units the drop there was 0.43 V; six units with the full
1.81 kohm load gave 0.50 V, and seven gave 0.56 V with 65 mV of IF sink margin.

The replica and bleed-reference resistors are 0.6 um long (107 ohm at tt). The IF sink and mirror
units were widened from 10 to 15 um at the same length to win back sink margin at ss_hot_low.

.. list-table:: Ten mismatch samples at tt, schematic
   :header-rows: 1

   * - Bleed ratio at tt
     - Load at tt (kohm)
     - cg_db at tt (dB)
     - Least irr_db (dB)
     - Load drop at ss_hot_low (V)
     - IF sink margin at ss_hot_low (V)
   * - 0.62
     - 1.81
     - 21.94
     - 29.98
     - 0.43
     - 0.17
   * - 0.55
     - 1.73
     - 21.58
     - 32.39
     - 0.48
     - 0.13

Extracted core
--------------

The mismatch row is judged with the extracted core, and there the same design missed it. With the
core redrawn at these sizes (bleed at 0.15 um) the least image rejection was 29.73 dB, sample 9,
with 3.37 degrees of IF phase error (``signoff sim signoff/venmix_core.toml chain_cg --corner tt
--samples 10`` on the tree of commit 8d2041a, 2026-12-25). The extraction adds about 28 fF to each quad
source node, which raises the phase that a given switch-current error gives.

The bleed's own mismatch was the part we could remove cheaply. Its units were 2 um by 0.15 um, so
each side's Vt spread was large against the 20 uA a unit that it carries. The bleed and its reference
diode are now 0.5 um long at the same width, which cuts their current mismatch about threefold. At
0.5 um the bleed no longer gains the extra current that a short device takes at the higher Vsd of the
bleed units, so the reference diode went from six units to five, and the load was shortened again to
keep the drop within 0.5 V at ss_hot_low. Schematic runs of the ten samples at tt, with the six
corners for the headroom:

.. list-table::
   :header-rows: 1

   * - Bleed length (um)
     - Reference units
     - Load at tt (kohm)
     - cg_db at tt (dB)
     - Least irr_db (dB)
     - Load drop at ss_hot_low (V)
     - IF sink margin at ss_hot_low (V)
   * - 0.15
     - 6
     - 1.73
     - 21.58
     - 32.39
     - 0.48
     - 0.13
   * - 0.5
     - 6
     - 1.73
     - 22.17
     - 35.86
     - 0.62
     - 0.02
   * - 0.5
     - 5
     - 1.73
     - 22.29
     - 34.36
     - 0.56
     - 0.06
   * - 0.5
     - 4
     - 1.73
     - 22.42
     - 31.80
     - 0.48
     - 0.13
   * - 0.5
     - 5
     - 1.46
     - 21.04
     - 33.70
     - 0.48
     - 0.13

The rejection follows the switch current. A larger switch current (a smaller bleed ratio) raises the
switches' transconductance against the capacitance at the quad sources and lowers the magnification
of the common-gate pair's own current mismatch, but it needs a smaller load to hold the drop, which
costs gain. We kept five reference units and a load of 11.6 um, which reads 1.46 kohm in an
operating-point run at tt. With the core drawn at 0.5 um the least image rejection over the ten
samples is 32.16 dB (sample 5) on the extracted core, 2.2 dB above the row, and the worst-corner
gain is 17.08 dB at ss_cold (``signoff sim signoff/venmix_core.toml chain_cg --corner tt --samples
10`` and ``signoff sim signoff/venmix.toml chain_cg`` at the six corners, on the tree of commit
a500088, 2026-12-25).
