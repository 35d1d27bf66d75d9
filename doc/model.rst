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
signoff/venmix.toml) takes every parameter from a run of its own block at the bench's corner,
driven from the impedance of the stage before it and loaded by the stage after it. The model
stays the I path. The mixer core is extracted where the configuration draws it.

.. list-table::
   :header-rows: 1

   * - Run
     - Gives
   * - AC, LNA driving, both cores loading, LO at DC balance
     - The balun's two output gains, and the common-gate input admittance of both cores through
       zero-volt probes
   * - The LNA with the balun outputs on that admittance as linear R and C, at -40 and -23 dBm
     - lna_a1 and the LNA's cubic term
   * - AC, cores removed, a differential test current into RFP and RFN
     - The balun's output impedance at 2.45 GHz and its DC resistance, each side as the cores'
       differential current sees it
   * - Both cores with their loads, IF buffers and LO path, driven from an ideal differential source
       behind that impedance, at the inputs that -40 and -23 dBm give through lna_a1 and the balun
     - mixer_a1, the mixer's cubic term, the LO amplitude at the I quad, and the IF buffer's cubic
       term from its input and output in the same runs
   * - AC, a differential current into the I mixer load, LO at DC balance
     - ifbuf_a1 at 1 MHz, and the IF pole, fitted to the response at 100 MHz, the top of the IF band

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

The reference is three runs of the chain_cg deck itself, which give no parameter: RF -40 dBm for
cg_transistor_db, and two tones at -30 and -36 dBm each (LO 2.44 GHz) for iip3_transistor_dbm and
the IM3 slope of the worse side. The bench runs the model for cg_model_db (RF -40 dBm at 2.45 GHz,
LO 2.43 GHz) and iip3_dbm (two tones at 2.46 and 2.47 GHz, -30 dBm each, LO 2.44 GHz), and prints
cg_error_db and iip3_error_db against the reference. It fails when any simulation fails and when a
record is missing or garbled. It took 86 s of CPU at tt and 78 s at ss_hot_low in schematic runs with ``signoff sim`` on the tree of commit dc7c7a9.

Accuracy
--------

Against the analytic cascade of its own parameters (measure/cascade.py), on the parameter set in
tests/cases/model_typical.txt, ``python -m measure.model_run`` gave gain and IIP3 within 0.003 dB at
both 1 ps and 5 ps steps, so the model runs at 5 ps. The model tests hold the gain to 0.05 dB and
the IIP3 to 0.3 dB of the cascade.

Against the transistors, from the model bench in ``signoff run signoff/venmix.toml`` on the tree of
commit 692c0b8, 2026-12-25, with both mixer cores extracted:

============  ================  ===========  ===========  ===================  ========  =============  =========
Corner        cg_transistor_db  cg_model_db  cg_error_db  iip3_transistor_dbm  iip3_dbm  iip3_error_db  im3_slope
============  ================  ===========  ===========  ===================  ========  =============  =========
tt            20.36             20.40        0.04         -9.70                -9.83     0.13           2.90
ss_hot        18.25             18.30        0.05         -8.32                -8.46     0.14           2.88
ss_cold       17.09             17.15        0.06         -9.16                -9.41     0.24           2.85
ff_cold       21.91             21.95        0.04         -10.56               -10.66    0.11           2.97
ss_hot_low    19.68             19.77        0.09         -8.68                -8.92     0.23           2.99
ff_cold_high  20.85             20.90        0.05         -10.78               -10.97    0.19           2.89
============  ================  ===========  ===========  ===================  ========  =============  =========

Before every parameter came from its own block run, the model's gain was built from the chain run
that it was judged against, so its error (0.18 dB at tt and 0.28 dB at worst, commit b237d80) measured
only the balun's AC run against the chain. It is now 0.04 to 0.09 dB from blocks that were each run
alone.

The model is a cubic. With two equal tones each fundamental goes as a1 A + (9/4) a3 A^3, which
falls to zero 4.8 dB below the IIP3, near -15 dBm a tone at tt (the two-tone record of commit
b237d80). The two-tone sweep stops at -20 dBm
a tone for that reason (the note "Model two-tone sweep past the cubic's fold").
