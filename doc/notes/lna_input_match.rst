LNA input match with the pad estimate
=====================================

The first cut used a 42 um M1 with 0.5 pF across gate and source, sized for a real part of
wT Ls = 50 ohm at the gate. With the 0.25 pF pad estimate at RFIN, S11 stopped at -7.5 dB at
2.45 GHz, and no choice of gate coil or extra gate-source capacitance lifted the board-side
real part above about 30 ohm.

The pad shunts the gate branch, so the branch must show more than 50 ohm, with a capacitive
reactance close to its own resistance, before the gate coil can bring it to 50 ohm. We widened
M1 to 196 um (70 fingers of 2.8 um), cut the gate-source capacitor to 0.25 pF, raised Cin to
6 pF and chose a 6.8 nH gate coil. S11 is now -15.9 dB or better from 2.4 to 2.5 GHz at tt.

Note that the higher input Q also raises the gain from V_avail to OUT, to 13.6 dB at tt.
