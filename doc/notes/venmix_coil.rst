venmix_coil design failures
===========================

Fixed loss ladder too coarse
----------------------------

The first skin-effect ladder had six candidate sections and missed the eq. 23 resistance
by 23 percent at 0.5 GHz. Seven candidates from 0.2 to 200 GHz, weighted by non-negative
least squares (five keep a weight), stay within 3 percent of eq. 23 from 1 to 20 GHz.

Fitted loss drifted off Q 8
---------------------------

The subcircuit takes its element values from fits against ln(ind). Fitting the small
excess resistance over DC on its own left Q between 7.8 and 8.1. We fit the whole
2.45 GHz resistance instead, with fifth-order fits over 0.8 to 5 nH, and Q now stays
within 0.1 percent of 8 in ngspice at 1.5, 3.3 and 4.7 nH.

Self-resonance below 10 GHz above about 3 nH
--------------------------------------------

With its plate capacitance, a coil above about 3 nH resonates below 10 GHz and reads a
negative Q there. This is what the geometry gives and is left in. A load coil must count
that capacitance in its tank.
