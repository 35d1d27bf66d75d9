Model two-tone sweep past the cubic's fold
==========================================

The first ``make two-tone`` (2026-12-25, before the shunt across the LNA's load tank) swept the
model from -40 to -10 dBm a tone and exited with an error. At -16 dBm the two tones' gains differed by 1.1 dB, and the IIP3 extractor refused the point,
as it refuses any record whose fundamentals disagree with the stated tone amplitudes. Above about
-22 dBm the model's IIP3 also fell steeply (-16.5 dBm at -18 dBm) while the transistors' rose.

Cause
-----

The model's blocks are cubics. With two equal tones each fundamental goes as a1 A + (9/4) a3 A^3,
which is zero where A^2 is a third of the IIP3 amplitude squared, 4.8 dB below the IIP3. With the
chain's cubic term at tt in that run (-237.6 per V2, referred to the available voltage) this fold
lay near -17.3 dBm a tone. With the shunt it lies near -15.7 dBm. Near and past it the record describes the polynomial, not the chain.

Fix
---

The model's sweep now ends at -20 dBm a tone, the top of the transistor sweep, in 2 dB steps. The
extractor's check was not loosened. Above about -25 dBm the model does not describe the chain's
large-signal behaviour, and the two-tone record says so beside the transistor points.
