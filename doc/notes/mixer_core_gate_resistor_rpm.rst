Gate resistor RPM narrower than 1.27 um
=======================================

The precision-resistor marker (rpm) was drawn 0.2 um around each res_high_po. That is
enough for the 5.73 um replica and reference resistors, but around the 0.69 um gate
resistor xrgate it gave 1.09 um, under the 1.27 um minimum (rpm.1a).

The marker now grows to at least 1.27 um wide, with 0.295 um on each side of xrgate.
