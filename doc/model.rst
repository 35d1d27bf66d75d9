Real-number model
=================

The model in model/ carries the records that are too long for transistors: the two-tone input
sweep, and the gain and image rejection across the IF band. It has both paths and both gains. It is one SystemVerilog module a block, run in Icarus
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
     - mixer_a1, mixer_a3, mixer_if_pole_hz, lo_amplitude_v, lo_switch_v, and for the Q path
       mixer_q_a1, mixer_q_a3, mixer_q_if_pole_hz, lo_q_amplitude_v
   * - venmix_ifbuf_model
     - y = a1 x + a3 x^3 on the differential IF
     - ifbuf_a1, ifbuf_a3, and ifbuf_q_a1, ifbuf_q_a3 for the Q path

The testbench places the mixer and IF buffer modules twice. The Q mixer's LO is
cos(w t + 90 degrees + lo_phase_deg - mixer_q_phase_deg): lo_phase_deg is the LO's I/Q phase error at
the quad gates, and mixer_q_phase_deg the Q core's conversion phase against its own LO less the I
core's, which enters with the opposite sign because the IF takes the LO's phase negated. Low gain is
a second parameter file whose LNA terms come from the LNA's low-gain runs.

venmix_model_tb reads the parameter file (a name and a value a line), drives one or two tones and
the LO, and writes the IF output over the record window. A missing, unknown or doubled name, a value
that does not parse, and a step above 5 ps all stop the run with an error.

Characterisation
----------------

The model bench (``python3 -m measure.model_bench``, the command bench model of
signoff/venmix.toml) takes every parameter from a run of its own block at the bench's corner,
driven from the impedance of the stage before it and loaded by the stage after it. The mixer core is
extracted where the configuration draws it.

.. list-table::
   :header-rows: 1

   * - Run
     - Gives
   * - AC, LNA driving, both cores loading, LO at DC balance
     - The balun's two output gains, and the common-gate input admittance of both cores through
       zero-volt probes
   * - The LNA with the balun outputs on that admittance as linear R and C, at -40 and -23 dBm, and in
       low gain at -40 and -13 dBm
     - lna_a1 and the LNA's cubic term in each gain
   * - AC, cores removed, a differential test current into RFP and RFN
     - The balun's output impedance at 2.45 GHz and its DC resistance, each side as the cores'
       differential current sees it
   * - Both cores with their loads, IF buffers and LO path, driven from an ideal differential source
       behind that impedance, at the inputs that -40 and -23 dBm give through lna_a1 and the balun
     - Each path's mixer a1, cubic term, LO amplitude at its quad and IF buffer cubic term, and the Q
       core's conversion phase against its LO relative to the I core's
   * - AC, a differential current into each path's mixer load, LO at DC balance
     - Each path's ifbuf_a1 at 1 MHz, and its IF pole, fitted to the response at 100 MHz, the top of
       the IF band
   * - The lo bench's deck, RF off, both cores loading
     - lo_phase_deg, from the LO fundamentals at the quad gates

The source's DC path is the balun's own DC resistance, so the common-gate pair keeps its bias
current. The wire estimates at RFP and RFN are part of the measured impedance and leave the
driven copy with the balun. The mixer's cubic term is referred to the source EMF through the
small-signal divider, so the distortion current that the common-gate input returns into the
source impedance is booked once, in the mixer. The LNA's is fitted on linear terminations for the
same reason. Each cubic term is the signed magnitude of the complex fit, so the AM-PM part counts
in IM3. The bench stops when the mixer's input at -40 dBm misses its target by more than 1 dB.

The fit level sits 10 log10(5) dB above the two-tone level. For an odd polynomial the single-tone
cubic fit then carries the same fifth-order share as the two-tone's IM3, so the fit and the two-tone
see the same curvature.

The limiter's knee, lo_switch_v, is fixed at 0.15 V. It shapes only the LO harmonics, whose products
fall outside the IF band, because the mixer's gain is normalised to its measured a1.

The reference is four runs of the chain_cg deck itself, which give no parameter: RF -40 dBm in high
gain for each path's cg_transistor_db and irr_transistor_db, the same in low gain, and two tones at
-30 and -36 dBm each (LO 2.44 GHz) for iip3_transistor_dbm and the IM3 slope of the worse side. The
bench runs the model for each path's gain and the image rejection (RF -40 dBm at 2.45 GHz, LO
2.43 GHz) and iip3_dbm (two tones at 2.46 and 2.47 GHz, -30 dBm each, LO 2.44 GHz), and in low gain
for the gain and iip3_low_dbm (-20 dBm a tone, with the LNA's low-gain fit 10 log10(5) dB above
it). It prints cg_error_db (the worse path), iip3_error_db, irr_error_db and cg_low_error_db against
the reference. It fails when any simulation fails and when a record is missing or garbled. High gain
and low gain are two command benches, model and model_low (``--low-gain``), so that a fault on a
high-gain row reruns only the high-gain references. Both characterise every block.

Within a bench the simulations that do not depend on each other run side by side, at most six at
once and one ngspice thread each: the transistor chain references (the gain and the two-tone levels
at -30 and -36 dBm), the balun, LNA, mixer, LO and IF block runs, and the model's compile. The
model's own runs follow the fits that they take. At tt on an idle machine, with the mixer core alone
extracted, the model bench took 1 min 17 s against 4 min 52 s with every simulation one after
another, and gave the same figures. With the LO path extracted as well, the chain references are the
longest runs, and in a whole sign-off run on 8 shared cores the longest model bench took 437 s.
Earlier the bench ran everything one after another, about nine minutes at a corner against a
ten-minute time-out, and two clean-clone CI runs on another machine timed out in every model run.

Accuracy
--------

Against the analytic cascade of its own parameters (measure/cascade.py), on the parameter set in
tests/cases/model_typical.txt, ``python -m measure.model_run`` gave gain and IIP3 within 0.003 dB at
both 1 ps and 5 ps steps, so the model runs at 5 ps. The model tests hold the gain to 0.05 dB and
the IIP3 to 0.3 dB of the cascade.

Against the transistors, from the model bench in ``signoff run signoff/venmix.toml`` on the tree of
commit 85b76df, 2026-12-25, with both mixer cores extracted. Gains are the I path's, and the errors
of gain are the worse path's:

============  ================  ===========  ===========  ===================  ========  =============  =========
Corner        cg_transistor_db  cg_model_db  cg_error_db  iip3_transistor_dbm  iip3_dbm  iip3_error_db  im3_slope
============  ================  ===========  ===========  ===================  ========  =============  =========
tt            20.53             20.57        0.04         -9.84                -9.96     0.12           2.90
ss_hot        18.41             18.47        0.05         -8.43                -8.57     0.14           2.88
ss_cold       17.26             17.32        0.06         -9.26                -9.49     0.23           2.85
ff_cold       22.09             22.13        0.05         -10.72               -10.82    0.10           2.97
ss_hot_low    19.86             19.94        0.09         -8.86                -9.08     0.23           2.99
ff_cold_high  21.04             21.09        0.05         -10.92               -11.11    0.19           2.89
============  ================  ===========  ===========  ===================  ========  =============  =========

============  =================  ============  ============  ====================  ===============  ===============  ============
Corner        irr_transistor_db  irr_model_db  irr_error_db  cg_low_transistor_db  cg_low_model_db  cg_low_error_db  iip3_low_dbm
============  =================  ============  ============  ====================  ===============  ===============  ============
tt            54.31              54.46         0.15          3.11                  3.15             0.04             -0.72
ss_hot        48.97              48.70         0.27          1.27                  1.32             0.05             -0.91
ss_cold       59.06              58.25         0.81          0.26                  0.32             0.06             -1.37
ff_cold       55.01              55.07         0.06          4.53                  4.58             0.05             -1.19
ss_hot_low    57.25              57.15         0.09          1.93                  2.02             0.09             -0.64
ff_cold_high  59.46              58.81         0.66          4.15                  4.20             0.05             -1.28
============  =================  ============  ============  ====================  ===============  ===============  ============

The image rejection above 55 dB rests on I/Q errors of a few hundredths of a dB and a tenth of a
degree, so a small error in either part moves it most where it is highest (ss_cold and
ff_cold_high).

Before every parameter came from its own block run, the model's gain was built from the chain run
that it was judged against, so its error (0.18 dB at tt and 0.28 dB at worst, commit b237d80) measured
only the balun's AC run against the chain. It is now 0.04 to 0.09 dB from blocks that were each run
alone.

The model is a cubic. With two equal tones each fundamental goes as a1 A + (9/4) a3 A^3, which
falls to zero 4.8 dB below the IIP3, near -15 dBm a tone at tt (the two-tone record of commit
b237d80). The two-tone sweep stops at -20 dBm
a tone for that reason (the note "Model two-tone sweep past the cubic's fold").
