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
because the DC resistance alone was already too high. The search now runs 1.5-turn pairs
at 40 to 80 um spacing, and 65 um gives k of 0.477.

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
