Bias PMOS mirror sizing
=======================

The first PMOS mirror used 5 um fingers at L 1 um. At tt it needed 1.29 V of Vsg. With the
higher PMOS threshold at ss and -40 C, that leaves the K=4 NMOS device almost no drain voltage
at 1.62 V, so we resized it before running that corner. A second try at L 0.5 um with 10 um
fingers lowered Vsg but lost 11 percent of the output current between 0.4 V and VDD - 0.35 V
(39.2 to 35.0 uA at tt).

The mirror now uses 20 um fingers at L 1 um. The output moves by at most 4.5 percent over the
compliance range at tt, ss_hot, ss_cold and ff_cold, and at ss_cold the NMOS K=4 device keeps
0.35 V of drain voltage against a saturation voltage of 0.08 V.
