Source resistor noise temperature
=================================

The LNA noise figure was first taken with the source resistor written as temp=16.85 in the
bench fixture, to hold it at 290 K. In ngspice 45 that resistor makes noise at 317 K whatever
the circuit temperature, as a lone 50 ohm resistor under .noise shows at 27 C and at -40 C. A
resistor with no instance temperature makes noise at the circuit temperature, as it should.

The fixture's source resistor now runs at the circuit temperature, and the noise figure script
scales the source's own output density to 290 K with the circuit temperature of the run. The
matched-pad tests read a 6 dB pad as 6.0 dB at 290 K and as 1 + (L - 1) T / T0 at 85 C.
