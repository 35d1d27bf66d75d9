Met3 notches at the drain straps
================================

The met3 straps that join the bleed, quad and common-gate drain buses were 0.40 um wide,
and each via2 pad on them is 0.49 um. Between two pads 0.6 um apart the strap left a
notch 0.11 um tall, which KLayout (m3.2) and Magic (met3.2) read as a spacing under
0.3 um. The RF crossover jumper had the same fault.

The straps and the jumper are now as wide as the pads.
