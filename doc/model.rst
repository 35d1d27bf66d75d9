Real-number model
=================

The model in model/ carries the records that are too long for transistors: the two-tone input
sweep and the gain across the IF band. It is one SystemVerilog module a block, run in Icarus
(``iverilog -g2012``) on real samples at a fixed step of 5 ps, and its parameters come from
transistor runs at the corner being judged.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Module
     - Equation
     - Parameters
   * - venmix_lna_model
     - y = a1 x + a3 x^3, from the available source voltage to OUT
     - lna_a1, lna_a3
   * - venmix_balun_model
     - one complex gain on each output at 2.45 GHz, its phase taken as a delay within one carrier
       period
     - balun_p_mag, balun_p_deg, balun_n_mag, balun_n_deg
   * - venmix_mixer_model
     - (g1 u + g3 u^3) tanh(v_lo / v_sw) on u = RFP - RFN, then one IF pole. g1 and g3 are divided by
       half the limiter's fundamental, so that an RF tone of amplitude A gives a1 A + (3/4) a3 A^3
       at a low IF
     - mixer_a1, mixer_a3, mixer_if_pole_hz, lo_amplitude_v, lo_switch_v
   * - venmix_ifbuf_model
     - y = a1 x + a3 x^3 on the differential IF
     - ifbuf_a1, ifbuf_a3

venmix_model_tb reads the parameter file (a name and a value a line), drives one or two tones and
the LO, and writes the IF output over the record window. A missing, unknown or doubled name, a value
that does not parse, and a step above 5 ps all stop the run with an error.

Characterisation
----------------

The model bench (``python3 -m measure.model_bench``, the command bench model of
signoff/venmix.toml) runs these transistor decks at its corner, with the mixer core extracted:

.. list-table::
   :header-rows: 1

   * - Run
     - Gives
   * - The chain_cg deck itself, RF -40 dBm
     - cg_transistor_db, and every block's a1 from the phasors at OUT, RFP, RFN, the core's IF nodes
       and the IF output. The LO amplitude at the quad gates
   * - The same deck at -23 dBm
     - The chain's cubic term and the IF buffer's, from the change of the complex gain
   * - AC, LNA driving, core loading, LO at DC balance
     - The balun's two output gains, and the common-gate input admittance through zero-volt probes
   * - The LNA with the balun outputs on that admittance as linear R and C, at -40 and -23 dBm
     - The LNA's cubic term
   * - AC, a differential current into the mixer load, LO at DC balance
     - The IF pole, fitted to the response at 100 MHz, the top of the IF band
   * - Two tones at -30 and -36 dBm each, LO 2.44 GHz
     - iip3_transistor_dbm at -30 dBm and the IM3 slope

The mixer's cubic term is the chain's, referred to the mixer input, less the LNA's and the IF
buffer's. The LNA's is fitted on linear terminations, so the common-gate pair's distortion current,
which flows back through the balun to OUT, is booked once, in the mixer. Each cubic term is the
signed magnitude of the complex fit, so the AM-PM part counts in IM3.

The fit level sits 10 log10(5) dB above the two-tone level. For an odd polynomial the single-tone
cubic fit then carries the same fifth-order share as the two-tone's IM3, so the fit and the two-tone
see the same curvature.

The limiter's knee, lo_switch_v, is fixed at 0.15 V. It shapes only the LO harmonics, whose products
fall outside the IF band, because the mixer's gain is normalised to its in-situ a1.

The bench then runs the model for cg_model_db (RF -40 dBm at 2.45 GHz, LO 2.43 GHz) and iip3_dbm
(two tones at 2.46 and 2.47 GHz, -30 dBm each, LO 2.44 GHz). It fails when any simulation fails,
when a record is missing or garbled, and when the block record and the chain_cg record of the same
run disagree on the gain by more than 0.05 dB. It takes about 2.3 CPU minutes a corner.

Accuracy
--------

Against the analytic cascade of its own parameters (measure/cascade.py), on the parameter set in
tests/cases/model_typical.txt, ``python -m measure.model_run`` gave gain and IIP3 within 0.003 dB at
both 1 ps and 5 ps steps on 2026-12-25, so the model runs at 5 ps. The model tests hold the gain to
0.05 dB and the IIP3 to 0.3 dB of the cascade. Against the transistors, in ``signoff run
signoff/venmix.toml`` within ``.ci/run`` on a clean clone of commit b237d80 (2026-12-25), the model's
gain is 0.17 to 0.28 dB high, because the balun's AC gains with the LO at DC balance sit 0.18 to
0.29 dB above its in-situ gains while the quad switches. Its IIP3 lies within 0.16 dB of the
transistor two-tone at every corner.

The model is a cubic. With two equal tones each fundamental goes as a1 A + (9/4) a3 A^3, which
falls to zero 4.8 dB below the IIP3, near -15 dBm a tone at tt (the two-tone record of commit
b237d80). The two-tone sweep stops at -20 dBm
a tone for that reason (the note "Model two-tone sweep past the cubic's fold").
