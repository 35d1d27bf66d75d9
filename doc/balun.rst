Marchand balun
==============

The balun is two coupled sections in series. The primary runs from IN through MID to an
open end, and each secondary is grounded at its outer end, so OUTP and OUTN sit either
side of MID. Each section is an interwound pair of met5 over met4 square spirals, modelled
as in Section III of "Optimum Design of Transformer-Type Marchand Balun Using Scalable
Integrated Passive Device Technology" (its Fig. 2), with element values from the Section IV
equations. Kit MIM capacitors complete both modes of each section to a quarter wave at
2.45 GHz.

We size everything with the script, never by tuning in ngspice. From the project root, with
.venv/bin on PATH after ``make setup``::

    python -m balun.design                       # writes netlist/venmix_*.spice
    python -m balun.design --search --jobs 8     # reruns the section search first
    python -m balun.design --coil 1.5 --no-write
    python -m balun.design --check               # fails if the committed netlists are stale

The three netlists are generated and must not be edited by hand.

Section geometry
----------------

The two windings of a section are the two arms of a bifilar square spiral. The secondary is
the primary turned 180 degrees about the centre, so on every side of the square the windings
take alternate tracks, and the outer track belongs to the primary on two sides and to the
secondary on the other two. Both windings therefore have the same length, the same
neighbours and the same inductance by construction, and the section needs no crossover
beyond the underpass that brings each inner end out.

The earlier section wound the secondary one track inside the primary all the way round. Its
windings came to 7.18 and 5.82 nH, and the model gave both their mean. With each winding's own
values and the MIMs and equaliser that the averaged model was tuned to, the script's least
CMRR over the MIM and termination sweep falls from 30.2 dB to 17.2 dB with the outer winding
as primary, and to 20.8 dB with the inner one (the test of the offset pair in
tests/test_balun.py). The note "Balun design failures" gives the cause and the fix.

Each winding keeps its own values in the script and in venmix_xfmr, whose header comment
names the primary (P1 to P2) and the secondary (S1 to S2). For the bifilar section the two
sets of values are equal, and a test checks that the netlist's inductances are each
winding's own from the geometry.

Sizing
------

- Greenhouse self-inductance (eq. 15) is summed over each winding's segments with the GMD
  mutual inductance (eqs. 16 to 18) of every parallel pair, and the same GMD sum over the
  two windings gives M. A filament sum written in the tests (8 by 3 filaments a strip,
  uniform current) agrees within 0.1 percent for this section and for the offset pair.
- Plate, crossover and interwinding capacitances follow eqs. 19 to 22. The crossover term
  counts the tracks that each winding's underpass crosses on its way out, two for this
  section. The area capacitances and the permittivity come from the SKY130A magic
  technology file.
- Each winding's loss is split between the eq. 23 skin-effect resistance and the eq. 24
  substrate branch as its own geometry gives. One factor scales the series excess over DC
  and the substrate conductance together until the winding Q is 8 at 2.45 GHz. The winding
  capacitance is left out of this Q, because it is part of the line.
- A shunt MIM at every winding end and a mutual MIM across the windings at each end are
  solved so that the even and odd modes both measure 90 degrees at 2.45 GHz.
- The shunt MIMs of one end meet at an end node, which carries only even-mode current. A
  res_high_po from that node to VSS lowers the even-mode Q toward the odd-mode Q and
  balances the outputs. Its value gives the most CMRR over the MIM and termination sweep
  while IL at 2.45 GHz stays at 3.5 dB or less.
- The search runs widths of 12, 16 and 20 um, 1.5 to 2.5 turns, spacings of 10 to 80 um
  and inductances of 3 to 9 nH. It keeps the smallest section that holds RL of 10 dB over
  2.2 to 2.7 GHz at every MIM factor (0.88, 1.00, 1.12) and termination (85, 100, 116 ohm),
  CMRR of 23 dB over the same sweep, and IL of 3.5 dB at 2.45 GHz. In
  ``python -m balun.design --search --jobs 8`` on 2026-12-25, 627 of the 1755 sections could
  be built and 38 hold that point, every one of them at 1.5 turns. More turns need less metal
  for the same inductance but couple more tightly, and the best worst-case return loss was
  9.6 dB at 2 turns and 9.0 dB at 2.5.

The p- substrate is taken as 10 ohm-cm with an effective depth of 300 um, because the kit
files give neither.

Design point
------------

============================== ======================================
Section geometry               bifilar, 1.5 turns, 16 um wide, 20 um spacing, 889 um outer
Lp, Ls, M, k                   5.50 nH, 5.50 nH, 2.88 nH, 0.523
Winding length                 4770 um each
Winding DC resistance          5.35 ohm each (a secondary, OUT to VSS)
Plate, interwinding, crossover 321 fF, 10.7 fF a end, 7.7 fF
Shunt MIM (8 of them)          184.3 fF, 9.45 um square
Mutual MIM (4 of them)         542.5 fF, 16.32 um square
Equaliser (4 of them)          15.8 ohm, res_high_po w 50 um, l 1.12 um
Zoe, Zoo                       129.3 ohm, 39.9 ohm
Qoe, Qoo                       4.87, 4.38
============================== ======================================

Area
----

The two sections take 2 x 889 um by 889 um, 1.58 mm2, against 2.53 mm2 for the earlier
1126 um sections. The twelve MIMs add 1780 um2 and the four equaliser resistors 224 um2, so
the balun is 1.58 mm2 from its geometry, or about 1.8 by 0.9 mm with the sections side by
side. The reference's balun measures 1.7 by 0.8 mm. These are the script's figures
(``python -m balun.design --no-write``), and the balun is not drawn.

Results
-------

Script figures are from the nodal analysis of the whole lumped circuit. ngspice figures are
from the balun_sp bench (``signoff sim signoff/venmix.toml balun_sp --corner X``), with
100 ohm ports, on 2026-12-25 at commit 9f471d8.

============================== ============ ============ ============ ============
Figure                         Script       ngspice tt   ngspice      ngspice
                                                         ss_hot       ff_cold
============================== ============ ============ ============ ============
IL at 2.45 GHz                 3.30 dB      3.30 dB      3.69 dB      2.99 dB
RL at 2.45 GHz                 12.1 dB      12.1 dB      11.1 dB      13.4 dB
Least RL, 2.2 to 2.7 GHz       11.4 dB      11.4 dB      10.4 dB      12.6 dB
Least CMRR, 2.2 to 2.7 GHz     39.0 dB      39.0 dB      30.4 dB      32.4 dB
Amplitude imbalance, 2.45 GHz  -0.12 dB     -0.12 dB     -0.05 dB     -0.09 dB
Phase imbalance, 2.45 GHz      -0.02 deg    -0.02 deg    -2.5 deg     2.2 deg
============================== ============ ============ ============ ============

- The least CMRR over the nine MIM and termination cases is 30.6 dB (MIM 1.12, 116 ohm).
- The other corners repeat these: ss_cold and ff_cold_high read as ss_hot (the kit's high
  MIM corner), and ss_hot_low as ff_cold (30.5 and 32.5 dB of least CMRR).
- The input impedance at 2.45 GHz with both outputs at 100 ohm is 63.2 - j18.1 ohm (98.1 -
  j28.9 ohm for the earlier section).
- IL rises to 4.1 dB at the band edges.
- With one secondary grounded at the wrong end (tests/faults/balun_secondary_wrong_end.patch),
  the least CMRR falls to -2.6 dB in the script.

In the chain
------------

Against the earlier section, at tt and at the worst corner of each row, from the benches of
the chain through ``signoff sim`` on 2026-12-25 (earlier section at commit 06e9b2e, this one
at 9f471d8):

- The balun-output CMRR rises from 36.4 to 37.5 dB at tt and from 29.3 to 30.1 dB at ss_hot,
  as the script's does. Over the ten mismatch samples at tt the least rises from 28.0 to
  28.6 dB.
- The conversion gain falls by 0.11 dB at tt (22.30 to 22.19 dB) and by 0.39 dB at ss_cold
  (19.70 to 19.32 dB). The balun loses 0.2 dB less, but its input resistance falls from 98 to
  63 ohm, so the LNA's load tank develops less voltage. The LNA's gain to OUT falls from
  12.3 to 9.8 dB at tt.
- The lower LNA swing raises the model's IIP3 at tt from -11.11 to -10.53 dBm.
- The noise figure of the LNA and balun rises by 0.03 dB at tt (2.51 to 2.54 dB) and by
  0.04 dB at ss_hot (3.69 to 3.73 dB), because the lower LNA gain lets the balun loss and the
  mixer's loading count for a little more.
- Each secondary's DC resistance falls from 8.38 to 5.35 ohm, so the common-gate pair runs
  3 percent above its replica ratio (0.97 against 0.94 mA a side at tt). The core's replica
  resistor still matches the earlier secondary (168 ohm, 20 times 8.38 ohm). It moves out of
  the core into a shared common-gate bias block with the quadrature path, where it is sized
  again.

Caveats
-------

- The geometry alone gives a winding Q of 5.7, so the Q 8 model carries 72 percent of the
  geometric loss. The mode Qs and IL above hold only for coils that reach Q 8.
- The underpasses and the routing between the two sections and to the MIMs are counted only
  as the crossover capacitance of eq. 19.
- A single lumped section holds its loss in one element whose reactance is the mode
  impedance, so the extracted mode Q is pi/4 of the coil's mode Q, 8(1 + k) or 8(1 - k)
  with series loss alone.
