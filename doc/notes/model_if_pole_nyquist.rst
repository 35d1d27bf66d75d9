Model IF pole above the step's Nyquist frequency
================================================

While the model was written, a parameter file with the IF pole set far above the Nyquist frequency
of the model's step gave an IF output that looked plausible and was wrong, with no error.

Cause
-----

The mixer module discretises its IF pole by the bilinear map, prewarped with tan(pi f_p h). Past
f_p h = 0.5 the tangent wraps round to small or negative values, so the pole lands at an unrelated
frequency, or the filter turns unstable, and the run still ends normally.

Fix
---

The mixer module stops the run with an error when the pole lies at or above the Nyquist frequency
of the step. At the 5 ps step that limit is 100 GHz, far above the 250 to 460 MHz that the model
bench fits.
