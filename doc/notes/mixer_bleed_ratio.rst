Load drop and the bleed ratio
=============================

With a bleed of half the common-gate current the load drop was 0.42 to 0.50 V at tt, because the PMOS mirror
delivered only 85 percent of its nominal ratio at L 0.35 um. A constant-gm bias raises the current by about 1.6
times at ss, 1.62 V and 85 C with low resistors, while the load resistance falls by 12 percent, so the drop at
that corner would be about 1.4 times the drop at tt.

The bleed is now thirteen 50 uA units a side (0.65 of the common-gate current) at L 0.15 um, which also lowers
the PMOS Vsg by about 0.3 V and leaves room for the bleed reference at ss and -40 C. The drop is 0.34 V at tt and
at most 0.44 V over the corners run. A larger bleed costs gain, because the switches then carry less current and
present a higher impedance at the quad sources.
