IIP3 stretch row missed by the first model run
==============================================

The first model bench run on the extracted core gave IIP3 from -11.5 dBm (ss_hot) to -13.3 dBm
(ff_cold), against the binding -15 dBm and the stretch -12 dBm. The transistor two-tone at each
corner agreed within 0.15 dB, so the shortfall was the circuit's, not the model's. The stretch row
was missed at five of the six corners.

Cause
-----

The model bench splits the chain's cubic term by block. At tt the mixer carried 89% of it, referred
to the RF input, the LNA 6% and the IF buffer 5%. The mixer's share is set by its own cubic term
times the square of the front gain ahead of it, and the chain had about 10 dB more gain than the
conversion gain row needs.

We tried three changes at tt, each as a transistor two-tone at -30 dBm a tone with the extracted
core. Each is the model bench's two-tone deck, run by ngspice on a copy of the bench's tt netlist
(from ``signoff sim signoff/venmix.toml model --corner tt``) with the change edited in, on
2026-12-25:

+------------------------------------------------------+----------------+------------+
| Change                                               | IIP3 (dBm)     | Gain (dB)  |
+======================================================+================+============+
| None                                                 | -12.73         | 23.69      |
+------------------------------------------------------+----------------+------------+
| Mixer loads cut from 900 to 720 ohm                  | -12.57         | 22.22      |
+------------------------------------------------------+----------------+------------+
| Bleed reference widened by half, so the quad carries | -11.50         | 24.03      |
| 0.54 instead of 0.30 mA a side                       |                |            |
+------------------------------------------------------+----------------+------------+
| 750 ohm across the LNA's load tank                   | -11.86         | 22.79      |
+------------------------------------------------------+----------------+------------+

The gain column is the IF fundamental over the available tone at -30 dBm a tone, so it includes
the compression at that level. The IF side is not what limits, since the lower loads bought only
0.16 dB. More quad current helps, but it raises each load's drop from 0.27 to about 0.44 V at tt
and would take the IF sinks out of saturation at ss_hot_low. Trimming the front gain buys IIP3
almost dB for dB and costs no headroom.

Fix
---

A 360 ohm res_high_po strip (xrq, 5.73 by 5.1 um) now sits across the LNA's load tank, from OUT to
its supply node. It carries no DC current, because the coil holds both ends at the same DC level.
The strip lowers the tank's parallel resistance and gives back 2 dB of the surplus gain. The first
run with the strip, `signoff sim
signoff/venmix.toml model --corner tt,ff_cold` on a copy of the tree, read:

+-------------------------------+-------------+-------------+
| Figure                        | tt          | ff_cold     |
+===============================+=============+=============+
| Conversion gain (dB)          | 22.30       | 23.13       |
+-------------------------------+-------------+-------------+
| Model IIP3 (dBm)              | -11.11      | -11.45      |
+-------------------------------+-------------+-------------+
| Transistor two-tone IIP3 (dBm)| -11.04      | -11.43      |
+-------------------------------+-------------+-------------+

The same copy's s11, nf, cmrr and stability benches at tt, ss_hot, ss_cold and ff_cold gave a noise
figure of LNA and balun of 2.51 dB at tt and 3.69 dB at ss_hot (2.24 and 3.41 dB before, limit
4.5 dB). S11 stayed at -11.7 dB or better, mu at tt rose from 1.053 to 1.079 because the tank is flatter, and
CMRR did not move, because the ratio of the balun's
two outputs does not depend on the impedance that drives it.

The cost is noise. With 2 dB less gain ahead of it, the common-gate pair, the bleed and the IF side
count for more, and the whole-chain estimate from .noise at tt rose from 4.74 to 5.69 dB
(``signoff sim signoff/venmix.toml chain_noise --corner tt``, before and after, 2026-12-25). No row
binds that estimate. We took the trade because it meets the IIP3 stretch row at every corner while
every binding row keeps its margin, the conversion gain by 5.7 dB and the noise figure of LNA and
balun by 0.8 dB. The signed-off figures at every corner
are in the corner results and the datasheet.
