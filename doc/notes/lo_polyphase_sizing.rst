Polyphase resistors sized without their end resistance
======================================================

The first cut of the polyphase drew its resistors from the sheet resistance alone, as w=2.85 l=1.6
for 250 ohm and w=2.85 l=3.4 for 500 ohm. res_high_po also has a fixed end resistance of about
408 ohm um over its width (143 ohm at 2.85 um, 71 ohm at 5.73 um), so at tt the two read 325 and
530 ohm in an operating-point run. The poles sat at 1.53 and 2.63 GHz instead of 2.0 and 2.9 GHz,
both below the 2.43 GHz LO. Over the six corners the quad gates saw up to 0.4 dB of I/Q amplitude
error and 0.3 degrees of LO phase error.

Fix
---

The resistors are now 5.73 um wide, which also lowers their mismatch, and their lengths come from
R = (325 l + 408) / w with l and w in um. R1 is l=3.15 (251 ohm at tt) and R2 is l=7.56 (501 ohm).
With the 0.32 and 0.11 pF capacitors the poles are at 1.98 and 2.86 GHz.

We also changed the couplings and the buffer loads:

- The polyphase's input couplings went from 1.8 to 3 pF, and the LO buffer's gate couplings from 0.5
  to 1 pF. Both raise the gate swing.
- The LO buffer's loads went from 400 to 450 ohm, which puts the output common mode at VDD - 0.30 V
  with the 79 ohm supply drop, level with the gate bias.

The Q inputs of the first stage stay at VSS. A nodal model of the whole network, with the 50 ohm
source and the buffers' input, gives exactly 90 degrees between I and Q at every RC corner in that
form, so only the amplitude error is left for the buffers to remove.

The loss from the 0.64 V open-circuit differential drive to the buffer gates is 9.0 dB at tt, not
the 7 to 8 dB that "VENMIX architecture" (Beyond the specification: the quadrature receive path)
estimates. Each buffer gate, with its Miller part, is about 71 fF behind its coupling capacitor (an
AC run at tt), and that load on the second stage sets the loss. The nodal model gives no sizing
below about 8.7 dB with these loads, for R1 from 200 to 300 ohm and R2 from 1.5 to 2.5 times R1.
The gate swing is 0.23 V differential peak instead of 0.30 V, and the buffers still give the quad
more swing than the first cut did.

Results
-------

From ``signoff sim signoff/venmix.toml lo --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_low,ff_cold_high
--schematic`` on 2026-12-25, on the tree of commit 3828b18. The first cut was run with the same bench on a copy of commit
29d2176, which held it. Swings are the fundamental's differential peak.

.. list-table::
   :header-rows: 1

   * - Corner
     - First cut phase (deg)
     - First cut swing (V)
     - Phase (deg)
     - Swing (V)
     - I/Q ratio (dB)
     - Common mode (V)
     - Tail margin (V)
     - Largest device voltage (V)
   * - tt
     - 0.06
     - 0.378
     - 0.06
     - 0.434
     - 0.08
     - 1.497
     - 0.494
     - 1.703
   * - ss_hot
     - -0.21
     - 0.374
     - -0.09
     - 0.433
     - -0.16
     - 1.300
     - 0.280
     - 1.510
   * - ss_cold
     - -0.30
     - 0.292
     - -0.09
     - 0.332
     - -0.05
     - 1.416
     - 0.431
     - 1.568
   * - ff_cold
     - 0.14
     - 0.367
     - -0.04
     - 0.423
     - -0.09
     - 1.712
     - 0.754
     - 1.906
   * - ss_hot_low
     - 0.07
     - 0.425
     - -0.01
     - 0.506
     - -0.08
     - 1.216
     - 0.120
     - 1.462
   * - ff_cold_high
     - -0.22
     - 0.320
     - -0.05
     - 0.362
     - -0.04
     - 1.757
     - 0.836
     - 1.923

The largest device voltage is over the quad switches and the LO pairs through the record. At both
1.98 V corners it is the off side of LON, from a pair's drain and the quad's gates to the body.

With the LO pins driven 1 dB and 5 degrees apart (``--at lo_gain_db=1 --at lo_phase_deg=5`` on the
same bench at tt), the phase error is 0.07 degrees and the swing 0.434 V, as with a balanced drive.
The polyphase passes only the differential part of the drive to the buffers, and the imbalance
moves the swing by less than 0.1 mV.
