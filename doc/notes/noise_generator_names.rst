Noise generators missed by name
===============================

The first nf run read 1.13 dB at tt, below the 1.83 dB of the LNA alone into a noiseless load,
which cannot be right once the balun is added. ngspice names a resistor's generator
onoise_r.x1.r1 but a BSIM4 device's onoise.m.x1.m1, with dots, and the script only knew the
first form, so every MOSFET was left out.

The script now takes both forms, and it fails unless the generators it found add up to
onoise_spectrum, so a naming form it does not know can never drop a generator silently. The nf
bench then read 2.24 dB at tt.
