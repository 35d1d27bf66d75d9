LO buffer tail in triode at high bias current
=============================================

The CML pair's gates were first biased 0.5 V below VDD, by one 50 uA unit into 10 kohm. With the bias current
scaled to its constant-gm estimate at ss, 1.62 V and 85 C with low resistors (1.6 times typical), the gates fell
to about 0.9 V, the tail went into triode and the buffer drew 1.35 mA instead of 2.4 mA.

The gate resistor is now 6 kohm, so the gate common mode drops by the same IR product as the 400 ohm loads and
tracks the output common mode. The tail then keeps about 0.35 V at that corner and the LO swing stays at 0.75 V.
