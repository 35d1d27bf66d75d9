Marchand balun
==============

The balun is two coupled sections in series. The primary runs from IN through MID to an
open end, and each secondary is grounded at its outer end, so OUTP and OUTN sit either
side of MID. Each section is an interwound pair of met5 over met4 spirals, modelled as in
Section III of "Optimum Design of Transformer-Type Marchand Balun Using Scalable
Integrated Passive Device Technology" (its Fig. 2), with element values from the Section IV
equations. Kit MIM capacitors complete both modes of each section to a quarter wave at
2.45 GHz.

We size everything with the script, never by tuning in ngspice. From the project root, with
.venv/bin on PATH after ``make setup``::

    python -m balun.design            # writes netlist/venmix_*.spice
    python -m balun.design --search   # reruns the coupling search first
    python -m balun.design --coil 1.5 --no-write
    python -m balun.design --check    # fails if the committed netlists are stale

The three netlists are generated and must not be edited by hand.

Sizing
------

- Greenhouse self-inductance (eq. 15) is summed over the spiral segments with the GMD
  mutual inductance (eqs. 16 to 18) of every parallel pair, and the same GMD sum gives M
  between the windings.
- Plate, crossover and interwinding capacitances follow eqs. 19 to 22. The area
  capacitances and the permittivity come from the SKY130A magic technology file.
- Each winding's loss is split between the eq. 23 skin-effect resistance and the eq. 24
  substrate branch as the geometry gives. One factor scales the series excess over DC and
  the substrate conductance together until the winding Q is 8 at 2.45 GHz. The winding
  capacitance is left out of this Q, because it is part of the line.
- A shunt MIM at every winding end and a mutual MIM across the windings at each end are
  solved so that the even and odd modes both measure 90 degrees at 2.45 GHz.
- The shunt MIMs of one end meet at an end node, which carries only even-mode current. A
  res_high_po from that node to VSS lowers the even-mode Q toward the odd-mode Q and
  balances the outputs. Its value gives the most CMRR over the MIM and termination sweep
  while IL at 2.45 GHz stays at 3.5 dB or less.
- The search keeps the weakest coupling that still holds RL of 10 dB over 2.2 to 2.7 GHz
  at every MIM factor (0.88, 1.00, 1.12) and termination (85, 100, 116 ohm), CMRR of
  23 dB over the same sweep, and IL of 3.5 dB at 2.45 GHz.

The p- substrate is taken as 10 ohm-cm with an effective depth of 300 um, because the kit
files give neither.

Design point
------------

============================== ======================================
Section geometry               1.5 turns, 12 um wide, 65 um spacing, 1126 um outer
Ls, M, k                       6.50 nH, 3.10 nH, 0.477
Winding DC resistance          8.38 ohm (each secondary, OUT to VSS)
Plate, interwinding, crossover 283 fF, 3.9 fF a end, 6.5 fF
Shunt MIM (8 of them)          157.0 fF, 8.71 um square
Mutual MIM (4 of them)         396.5 fF, 13.93 um square
Equaliser (4 of them)          24.1 ohm, res_high_po w 40 um, l 1.66 um
Zoe, Zoo                       148.1 ohm, 51.7 ohm
Qoe, Qoo                       4.94, 4.24
============================== ======================================

Results
-------

Script figures are from the nodal analysis of the whole lumped circuit. ngspice figures
are from benches/balun_sp.sp through signoff sim, with 100 ohm ports.

============================== ============ ============ ============ ============
Figure                         Script       ngspice tt   ngspice      ngspice
                                                         ss_hot       ff_cold
============================== ============ ============ ============ ============
IL at 2.45 GHz                 3.50 dB      3.50 dB      3.89 dB      3.22 dB
RL at 2.45 GHz                 16.8 dB      16.8 dB      14.2 dB      20.3 dB
Least RL, 2.2 to 2.7 GHz       12.0 dB      12.0 dB      10.8 dB      13.6 dB
Least CMRR, 2.2 to 2.7 GHz     38.0 dB      37.9 dB      29.6 dB      32.7 dB
Amplitude imbalance, 2.45 GHz  -0.16 dB     -0.16 dB     -0.06 dB     -0.13 dB
Phase imbalance, 2.45 GHz      -0.06 deg    -0.06 deg    -2.5 deg     2.0 deg
============================== ============ ============ ============ ============

- The least CMRR over the nine MIM and termination cases is 30.2 dB (MIM 1.12, 116 ohm).
- The input impedance at 2.45 GHz with both outputs at 100 ohm is 98.1 - j28.9 ohm.
- IL rises to 4.4 dB at the band edges.
- With one secondary grounded at the wrong end (tests/faults/balun_secondary_wrong_end.patch),
  the least CMRR falls to -4.5 dB in both the script and ngspice at tt.

Caveats
-------

- The geometry alone gives a winding Q of 5.1, so the Q 8 model carries 63 percent of the
  geometric loss. The mode Qs and IL above hold only for coils that reach Q 8.
- The two windings of a pair differ by about 20 percent (7.2 and 5.8 nH) as drawn, and
  the model takes their mean. A layout must swap the windings at a crossover every half
  turn to justify this.
- A single lumped section holds its loss in one element whose reactance is the mode
  impedance, so the extracted mode Q is pi/4 of the coil's mode Q, 8(1 + k) or 8(1 - k)
  with series loss alone.
