Balun design failures
=====================

met5 coils below Q 8
--------------------

A met5 spiral (29 mohm/sq, 1.26 um) reached Q 8 only up to about 1.5 nH once its plate
capacitance and the substrate branch were counted, and no coil of 3 nH or more did.
Wider metal added plate capacitance and substrate loss faster than it cut resistance. We
moved every coil to met5 shunted by met4 (18 mohm/sq) and kept the width at 12 um.

Coupling too strong at close spacing
------------------------------------

Interwound windings at 2 to 10 um spacing gave k of 0.65 to 0.85, so the odd mode lost
too much. Spacing large enough for k near 0.5 put three-turn pairs out of reach of Q 8,
because the DC resistance alone was already too high. The search then ran 1.5-turn pairs
at 40 to 80 um spacing, where 65 um gave k of 0.477. The bifilar pair that replaced that
section (below) couples less at a given spacing, and 20 um gives it k of 0.523.

Lossless check singular at 2.45 GHz
-----------------------------------

The first nodal solver formed the open-circuit impedance matrix and converted it to S.
For the lossless balun, the open primary end resonates exactly at 2.45 GHz and the matrix
was singular there, which showed as a false 0.7 dB imbalance. The solver now drives each
port through its own reference resistance with the others terminated.

Equaliser below the smallest res_high_po
----------------------------------------

At 70 um spacing the best equaliser was 11.7 ohm, which no single res_high_po up to 50 um
wide reaches because of its head resistance. The search lists that point as not
realisable and moves on.

Node names folded by ngspice
----------------------------

The first generated venmix_xfmr named its internal ladder nodes p1, p2, s1 and s2, which
ngspice folds onto the P1, P2, S1 and S2 ports. Internal nodes now carry a pri_ or sec_
prefix. This was caught before the first simulation.

Averaged windings hid 13 dB of CMRR
-----------------------------------

The first coupled section wound the secondary one track inside the primary all the way
round. The script computed 7.18 and 5.82 nH for the two windings and then gave both their
mean, 6.5 nH, with equal resistance and capacitance, so the generated section was symmetric
while a section drawn to its geometry would not be. An independent filament sum gave the same
inductances, so the equations were right and the averaging was the fault. With each winding's
own inductance, resistance and capacitances under the MIMs and equaliser tuned for the mean,
the script's least CMRR over the MIM and termination sweep fell from 30.2 dB to 17.2 dB with
the outer winding as primary (7.8 degrees of phase imbalance at 2.45 GHz) and to 20.8 dB with
the inner one (-5.0 degrees). Retuning the shared MIMs and the equaliser for the unlike pair
did not restore it (16.6 dB at best).

The script now keeps each winding's own values and writes them into venmix_xfmr. Balance
comes from the geometry instead: the section is a bifilar pair whose secondary is the primary
turned 180 degrees, so both windings are alike by construction. The search then chose a
smaller section, 889 um against 1126 um, with 30.6 dB of least CMRR in the sweep and 0.2 dB
less loss. A test holds the offset pair's shortfall, and another checks that the netlist
carries each winding's own inductance.
