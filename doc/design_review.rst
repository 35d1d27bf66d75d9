Design review
=============

The plan was reviewed before design work from the requirements and the plan alone, by hand calculation
with the kit's model parameters. Each finding below was shown with a failing case, and the plan carries
its fix. No limit was eased. The last column names the test or run that now covers the case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The noise bench read the output at the common-gate sources with the pair's own noise in it. The
       balun shows 150 to 480 ohm to each source, so the pair's noise is magnified by (gm Z) squared,
       and the bench would print 4.2 to 5.4 dB at tt for an LNA and balun near 3.5 dB.
     - Blocks the noise row
     - The figure sums only the generators of the source, gate coil, pad, LNA, bias and balun, with the
       mixer core still loading the balun. The pair's noise is budgeted in the mixer.
     - nf bench at every corner. The matched-pad test of the noise arithmetic.
   * - 2
     - A coil Q of 8 makes the balun lose 3.2 to 4.8 dB, not 2.5 dB. With series loss alone the mode
       Qs are 8(1+k) and 8(1-k), and 200/55 ohm mode impedances give 3.4 dB, which leaves the worst corner
       at 13.7 to 15.3 dB of conversion gain against 14 dB.
     - Risks conversion gain
     - The balun script splits each coil's loss between skin effect and substrate and reports both mode
       Qs. k of 0.45 to 0.55, 3.5 dB in the gain budget, and R_L raised to 800 ohm with a fixed bleed.
     - Balun script tests on mode Q and loss. chain_cg at every corner.
   * - 3
     - The CMRR design point left out the MIM and termination corners and the unequal mode Qs. MIM moves
       by 12 percent either way and the terminations from 85 to 116 ohm, and with k of 0.68 the balun
       alone gives 21.4 dB at 2.7 GHz before any loading.
     - Risks the CMRR row
     - The script holds 23 dB or more from 2.2 to 2.7 GHz at MIM factors 0.88, 1.00 and 1.12 and with
       terminations of 85, 100 and 116 ohm, with a loss-equalising element where it is needed.
     - That sweep as a balun script test. cmrr at every corner and over ten mismatch samples.
   * - 4
     - The drawn core had no locked limits file of its own, so its configuration and the layout fault
       could not pass CI.
     - Blocks CI at the layout step
     - The core's limits file, of kind analog with the conversion-gain row on the core, is locked before
       the layout work starts.
     - signoff run on the core's configuration in CI, with the fault caught by lvs.
   * - 5
     - At the high resistor corner a 700 ohm load becomes 822 ohm and drops 0.49 V with the bleed. Without
       the bleed the drop is 0.82 V, the IF node sits at 0.80 V at 1.62 V and the follower's sink leaves
       saturation.
     - Risks conversion gain
     - The bleed is fixed, not optional, and sized at ss_hot with high resistors. Headroom is checked at
       ss_hot and at the ff crossing at 1.62 V and 85 C.
     - chain_cg at ss_hot. The crossing runs, recorded in the corner notes.
   * - 6
     - The bias replicas ignored the coils' DC resistance. A balun secondary of 19 to 29 ohm lifts each
       common-gate source by 19 to 29 mV at 1 mA, the pair runs at 0.78 to 0.84 mA and loses about 1 dB.
       The LNA runs 10 to 20 percent below its replica.
     - Minor
     - Each coil's DC resistance is the metal's, and each replica's source carries res_high_po equal to its
       coil's DC resistance times the replica ratio.
     - Operating currents printed by chain_cg at every corner.
   * - 7
     - With the coil loss fixed for Q 8 at 2.45 GHz the coils reach Q 33 at 10 GHz, and mu falls to 1.02
       to 1.05 there.
     - Minor, risks stability
     - Frequency-dependent coil loss from the skin-effect and substrate equations, still Q 8 at 2.45 GHz.
       The stability bench prints mu at 10 GHz beside its least value.
     - stability at every corner.
   * - 8
     - The CI time did not add up. The benches' budgets came to about 73 CPU minutes, and an IIP3 fault
       rerunning a 10 minute model bench at four corners added 40 more.
     - Minor
     - Model bench at 5 CPU minutes or less, benches run side by side, and one whole CI run timed.
     - The recorded CI time in the README. The model bench took 2 min 18 s of CPU at tt
       (``signoff sim signoff/venmix.toml model --corner tt``, 2026-12-25).
   * - 9
     - The linearity cascade added intercepts in amplitude. Stage intercepts of -3 and -7 dBm give
       -8.5 dBm by the in-phase cascade, not -11 dBm.
     - Minor, pessimistic
     - Budget restated as the sum of 1/IIP3.
     - iip3 from the model at every corner in CI. The model bench also prints each block's share of
       the chain's cubic term.
   * - 10
     - The plan named ss_hot with high resistors as the tightest headroom. A constant-gm current goes as
       1/(beta R^2), so the load drop goes as 1/(beta R) and is largest with low resistors. At ss,
       1.62 V and 85 C that corner was in no run, and it could leave the IF sinks in triode while every
       listed corner passed.
     - Risks conversion gain
     - The bleed, loads and LO common mode are sized with both resistor corners at ss, 1.62 V and 85 C.
       The IF sinks were widened after the chain showed 0.06 V of saturation margin there. That corner
       and ff at -40 C with high resistors, the least-current case, are corners of the project's own
       configuration.
     - Every row at ss_hot_low and ff_cold_high in CI. Headroom printed by chain_cg, recorded in the
       corner notes.

Layout and model plan
---------------------

A second review read the specification, the layout and model sections of the plan and the landed
netlists before the core was drawn and the model written. Case 12 was also simulated on the
schematic at three corners. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - Per-block cubic fits count the common-gate input's feedback twice. The pair's distortion
       current returns through the balun to OUT, so an LNA a3 fitted at OUT with the mixer loading
       books it as LNA distortion, and the model sends it forward again. By hand that overstates the
       mixer's IM3 by 1.7 times, and the model's IIP3 could read 2 to 4 dB low.
     - Risks iip3 and its fault
     - The LNA's a3 is fitted with the balun outputs on linear resistors equal to the common-gate input
       resistance. Since the repair of finding 15 the mixer's a1 and a3 come from the cores driven from
       an ideal source behind the balun's output impedance, referred to the source EMF, so the
       distortion current that returns into the balun is booked once. The model bench also runs a
       transistor two-tone at every corner.
     - The own row iip3_model_agreement on the model bench at every corner in CI. The model's IIP3
       lies within 0.13 dB of the transistor two-tone in ``signoff run signoff/venmix.toml`` of
       2026-12-25. The two-tone record at tt with the extracted
       core (doc/records/two_tone.md).
   * - 12
     - At ss_hot_low the IF sinks have 0.10 V of margin, and at -30 dBm a tone the IF output reaches
       0.17 V a side. On the schematic IIP3 read -11.8 dBm at -40 dBm a tone, -12.5 dBm at -30 dBm and
       -12.9 dBm at -25 dBm, against 0.2 dB or less of movement at tt and ss_cold. The stretch row of
       -12 dBm is at risk there.
     - Minor, risks the IIP3 stretch row
     - The model bench states its level and checks the transistor IM3 slope, and the datasheet gives
       the input level at which the IF sinks leave saturation.
     - The model bench states its level of -30 dBm a tone, and the own row two_tone_cubic_region holds
       the transistor IM3 slope from -36 to -30 dBm a tone within 2.5 to 3.5 at every corner in CI.
       The datasheet gives the sinks' saturation levels.
   * - 13
     - A layout fault could not fail if the GDS were not rebuilt. Only kind analog has lvs, and signoff
       builds nothing, so a patch to the layout script without a build step leaves the clean GDS in the
       fault's copy.
     - Blocks the faults check
     - The quad-swap fault sits in the core's analog configuration with fails = "lvs" and a build step
       that redraws the GDS to a relative path.
     - signoff's faults check on venmix_core in CI.
   * - 14
     - Quad end dummies that share the IF diffusion fail LVS. A dummy with its gate on VSS, one side on
       IFP and the other on VSS is an extra nfet, not a shorted dummy, so Netgen does not drop it.
     - Minor, blocks lvs
     - Each end dummy of the quad sits on its own diffusion with every terminal on VSS.
     - lvs on venmix_core in CI.

Landed chain
------------

After the three parts of the specification landed, a review read every netlist, bench, measurement,
the layout script and the model, ran its own simulations and tried the project on a clean clone as a
new user would. No limit was eased. Findings 16 and 19 were repaired with the balun's rebuild.
Findings 15, 17, 18 and 20 of that review are entered under the quadrature path below, with the work
that repairs them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - The LO buffer's tail left saturation at the low-headroom corner. At ss_hot_low its Vds was
       0.23 V against a Vdsat of 0.37 V, and at ss_hot it kept 0.05 V, so the LO swing at the quad
       fell and followed the supply.
     - Risks conversion gain and supply rejection
     - The mirror units are 10 um wide instead of 2 um, the tail with them, and the CML pair is twice
       as wide for a lower VGS. The tail keeps 0.082 V at ss_hot_low (the note on the LO buffer tail).
     - The own row saturation_margin, the least Vds - Vdsat of every conducting MOSFET at the
       operating point (the start-up sense pair excepted), at least 50 mV at every corner in CI. It
       read 0.082 V at ss_hot_low in ``.ci/run`` on a clean clone of commit b237d80.
   * - 19
     - The README's main job failed on a fresh clone. After ``make setup``, ``make chain`` stopped with
       no GDS of the core, because the chain holds the drawn core and make chain did not draw it.
     - Blocks a new user
     - make chain depends on make layout.
     - .ci/run clones the tree it tests into a fresh folder and runs ``make setup`` and ``make chain``
       there.

Balun section model
-------------------

A numerical check of the chosen section (a filament sum of every strip, parallel segments only,
uniform current) against the balun script, then the script's own corner sweep with each winding's own
inductance, found the fault below. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26
     - The interwound pair's windings are not alike, because the second was wound one track inside the
       first. The script computed 7.18 and 5.82 nH for them, and a filament sum agreed, but it gave both
       windings their mean with equal resistance and capacitance. With each winding's own values the
       script's least CMRR over the MIM and termination sweep fell from 30.2 dB to 17.2 dB with the
       outer winding as primary and to 20.8 dB with the inner one.
     - Risks the CMRR row and its stretch
     - Each winding keeps its own inductance, resistance and capacitances in the script and in
       venmix_xfmr, whose header names the primary. The section is now a bifilar pair, the secondary
       the primary turned 180 degrees, so the windings are alike by geometry. The smallest such section
       that holds the design point is 889 um square against 1126 um, with 30.6 dB of least CMRR in the
       sweep.
     - The filament-sum tests (within 0.1 percent for the chosen section and the offset pair, against
       1 percent allowed), the test that the netlist carries each winding's own inductance, the test of
       the offset pair's shortfall, and the script's corner sweep as a test. cmrr at every corner and
       over ten mismatch samples in CI, 30.1 dB at worst (ss_hot) and 28.5 dB in the worst sample in
       ``.ci/run`` on a clean clone of commit b237d80.

Quadrature path
---------------

Findings 15, 17, 18 and 20 come from the review of the landed chain, and 21, 24 and 25 from the review of
the plan for the quadrature path, which read the plan and the landed netlists and ran scratch
simulations on the landed cells. The quadrature work carries their fixes. No limit was eased. The
sign-off run named below is ``signoff run signoff/venmix.toml`` and ``signoff run
signoff/venmix_core.toml`` on the tree of commit 692c0b8, 2026-12-25, with both cores extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 15
     - The model's gain row could not fail. The LNA, mixer and IF buffer a1 were read from the same
       chain run that gave cg_transistor_db, so their product was that run's gain, and only the
       balun's AC against in-situ ratio was left as the model's error.
     - Blocks the honesty of the model agreement row
     - Every a1 and a3 comes from a run of its own block. The LNA is run on linear terminations equal
       to the common-gate input of both cores, the balun from its AC run, the cores with their loads
       and IF buffers from an ideal source behind the balun's output impedance, and the IF buffer's a1
       from its AC run. The chain run is the reference only.
     - A test in which a reference record scaled by 1 dB moves cg_error_db by 1 dB and leaves every
       parameter unchanged. model_agreement at every corner, 0.09 dB at worst (ss_hot_low) in the
       sign-off run.
   * - 17
     - The LON bus ran beside XP only (LON-XP 4.10 fF, LON-XN 1.84 fF), so the LO self-mixed at XP and
       gave a -1.6 mV systematic IF offset.
     - Minor, offset that moves with the LO level
     - A VSS shield on met2 runs between LON and the XP and XN buses, and another between LOP and the IF
       buses. Extracted, LON-XP is 1.36 fF and LON-XN 1.44 fF, and LON less LOP is 0.75 fF at both XP
       and XN.
     - The IF offset with no mismatch in chain_cg, 0.003 to 0.004 mV at the six corners in the
       sign-off run, against -1.0 to -1.9 mV before.
   * - 18
     - The quad's end fingers were all xswa, so the kit's length-of-diffusion parameters gave xswa
       about 3 mV of threshold against the others, which extraction cannot show.
     - Minor, offset
     - The quad is four islands of six fingers mirrored about the centre, and each switch holds exactly
       two end fingers, two next to an end and two inside, so the stress is alike for all four.
     - Read in the layout script and its picture. The offset mismatch row, 9.5 mV at worst against
       20 mV in the sign-off run.
   * - 20
     - The layout note, the offset note and a comment in the core's configuration gave figures from
       before the LNA's load shunt.
     - Minor, documentation
     - The layout note was rewritten from the redrawn core's own run, the comment in the core's
       configuration names its run, and the offset note labels its single-path figures as history and
       adds the quadrature ones.
     - Reading.
   * - 21
     - A replica in each core set the I and Q currents apart. Forty simulated pairs of half-size cores
       gave 0.68 dB of I/Q gain sigma, and five of the first ten samples fell below 30 dB of image
       rejection.
     - Blocks the image rejection mismatch row
     - One replica and one bypassed gate node in venmix_cgbias bias both cores, which take CG and VBP as
       ports. Under mismatch the bleed then set the I/Q phase, and its devices were made 0.5 um long
       (the note "Quadrature mixer bleed, load and image rejection under mismatch").
     - image_rejection_mismatch over ten samples at tt, 32.16 dB at worst (sample 5) in the sign-off
       run, with 0.26 dB and 2.3 degrees of I/Q error.
   * - 24
     - A higher LO drive without the gate divider would put the LO pair's gates near 2.06 V at
       ff_cold_high, and a buffer ahead of the polyphase would break the power row.
     - Blocks device_voltage or supply_power
     - The drive stays 0.32 V open-circuit peak a side into the polyphase. Its loss is 9.0 dB, not 7 to
       8 dB, because the buffer gates load it, so the gates see 0.23 V differential peak instead of
       0.30 V. The quads still get 0.32 V or more at every corner (the note "Polyphase resistors sized
       without their end resistance").
     - device_voltage at every corner, 1.926 V at worst (ff_cold_high), and supply_power, 19.30 mW at
       tt, in the sign-off run. lo_phase at every corner.
   * - 25
     - Voltage-drop resistors were sized for the single path's currents. At half the current the IF
       follower's drain would sit near 1.952 V at ff_cold_high.
     - Blocks device_voltage
     - The IF buffer's drain drop is 53 ohm for 1.4 mA and the LO buffer's load supply drop 79 ohm for
       1 mA, each scaled by the old current over the new one.
     - device_voltage at every corner. The IF buffer drain sits at 1.927 V at ff_cold_high in chain_cg
       of the sign-off run, 23 mV inside the rating.

Modes and the balun's review
----------------------------

Findings 22 and 23 come from the review of the plan for the power-down and low-gain modes, and 27 and
28 from the review of the bifilar balun. The modes work carries their fixes. No limit was eased. The
sign-off run named below is ``signoff run signoff/venmix.toml`` and ``signoff run
signoff/venmix_core.toml`` on the tree of commit 85b76df, 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 22
     - Power-down fights the start-up. With the bias core's gates held at their rails, the start-up
       saw its sense node low and pulled the PMOS gate down against the hold, 124 uA at tt. Holding only
       the sense node left 5.4 uA in the pull-up string.
     - Blocks the power-down row
     - BIAS_EN low opens the pull-up string at its top with a 1 um PMOS, holds the sense node at VSS
       and takes the core's gates to their rails. RF_EN low parks the output mirrors' gate line at VDD
       and pulls every block's IB line to VSS. The control logic's leakage with its clock stopped comes
       from its synthesised netlist at each corner and is added to the analog figure.
     - power_down_current (0.087 uA at tt) and power_down_current_hot (0.69 uA at ff, 1.98 V,
       85 C), wake_up_time (0.74 us at worst) and wake_up_startup (25.0 uA at worst) at every
       corner, all from the power bench with venmix_ctrl co-simulated, in the sign-off run.
   * - 23
     - Low gain cannot reach 0 dBm of IIP3 by steering after M1, because M1's distortion stays.
     - Blocks a low-gain row
     - The low-gain IIP3 target is -5 dBm or better. In low gain 20 of the cascode's 24 fingers take
       M1's signal current to vddl (the note "LNA low-gain step set by the ripple on vddl").
     - gain_step (16.89 to 17.93 dB), input_s11_low_gain (-10.9 dB at worst),
       low_gain_iip3 through the model (-1.37 dBm at worst) and low_gain_model_agreement
       (0.09 dB at worst) at every corner in the sign-off run. The record "Two-tone input sweep
       in low gain at tt" gives -0.72 dBm at -20 dBm a tone on the transistors.
   * - 27
     - The chain's figures hold only for coils that reach Q 8, and the datasheet did not say so. The
       section's own geometry gives a winding Q of 5.7.
     - Minor, documentation
     - Every row keeps the specification's Q of 8. ``make geometric-q`` reruns chain_cg, nf and cmrr at
       every corner with every coil and winding at its geometry's own loss, beside the same benches at
       Q 8, and the datasheet states both sets.
     - The geometric-Q record of ``make geometric-q`` on the tree of commit 85b76df, stated in the
       datasheet's section "Coil Q".
   * - 28
     - The LNA's load shunt was sized for the earlier balun. Against the bifilar balun's 63 - j18 ohm
       the LNA's gain to OUT fell from 12.3 to 9.8 dB at tt.
     - Minor, margin
     - The tank MIM is cut to 0.85 pF, so that the load is resistive at 2.45 GHz with the balun across
       it, and the shunt is raised from 360 to 470 ohm, where the IIP3 stretch and noise figure margins
       meet (the note "LNA load re-centred on the bifilar balun").
     - The chain rows at every corner. In the sign-off run the conversion gain is 20.53 dB at tt and
       17.24 dB at worst, against 20.36 and 17.08 dB before, the noise figure 3.68 dB at worst
       against 3.73 dB, and the model's IIP3 -11.11 dBm at worst against -10.97 dBm.

Quadrature path and modes
-------------------------

Findings 29 to 34 come from the review of the landed quadrature path, modes and control logic, which
ran three short benches, an independent check of the mode toggling at six corners, and two
clean-clone CI runs on another machine of the same kind. The LO path's drawing carries their fixes
with it. No limit was eased. The sign-off run named below is the `signoff run` of every configuration in ``.ci/run`` on a
clean clone of commit 7595d23, 2026-12-26, with the mixer core, the polyphase and the LO buffer
extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 29
     - The wake-up row passed with the RF blocks asleep. A signal that never left the band around its
       own final value counted as settled at EN, so with the IF common modes held at their power-down
       level the wake-up read 0.18 us and the RF settling -0.56 us, with no error. A bias that had not
       settled by RF_EN printed a message and returned RF_EN's time.
     - Risks wake_up_time
     - The awake values are taken in the same deck over the 1 us that ends 20 ns before EN falls. The
       wake-up figures fail when the bias reference, an IF common mode or the supply current stays
       within 5 percent of its awake value through the power-down or ends outside 5 percent of it,
       when the RF settling is negative, and when the bias has not settled by RF_EN.
     - tests/test_power.py, whose cases with the common modes held at their power-down level, the
       supply not returning, a negative RF settling and an unsettled bias must fail. wake_up_time at
       every corner (0.74 us at worst, ss_hot, in the sign-off run).
   * - 30
     - Nothing held READY against the analog settling. With RF_CYCLES at 8, READY rose 0.59 us after
       EN while the IF common modes settled at 0.74 us at ss_hot, and every row passed.
     - Risks the READY promise
     - Two own rows read the co-simulated control logic at every corner. ready_after_wake is READY's
       time after EN less the wake-up settling, from the power bench. ready_after_gain_change is the
       lesser margin of READY over the IF settling after a change to low gain and back, from the
       gain_ready bench (EN, then GAIN_LOW high at 1.8 us and low at 2.8 us, 3.8 us in all).
     - ready_after_wake (0.32 us of margin at worst, ss_hot) and ready_after_gain_change (0.19 us at
       worst, ss_cold) in the sign-off run. The planted faults
       that cut RF_CYCLES to 8 and GAIN_CYCLES to 4 fail them (-0.177 and -0.142 us at ss_hot on the
       patched tree).
   * - 31
     - The power-down device voltage was taken with the LO stopped. With the LO running in power-down
       the LO buffers' gates sat at VDD plus the swing, 2.139 V at ff_cold_high. The device voltage
       row left out low gain and the control block's cells.
     - Risks device life, documentation
     - Each LO buffer takes RF_EN's complement. In power-down a PMOS header opens its load supply, and
       the load supply and the gate-bias line are pulled to VSS, so the pair's gates swing about VSS,
       and a small NMOS shorts LOP to LON (the note "LO buffer gates above the supply in
       power-down"). The stress bench judges high gain, low gain and power-down with the LO running at
       0.32 V a side, and the power-down device row reads its power-down state. The README and the
       datasheet state that the device rows cover the analog devices and at which supplies the
       control block's cells are characterised.
     - device_voltage and saturation_margin over both gains, and power_down_device_voltage with the
       LO running, at every corner (1.93 V, 0.108 V and 1.981 V at worst in the sign-off run). The power-down row stays open at 1.981 V, 0.5 mV over
       the 1.98 V supply, for the reason in the note "Device voltage in power-down".
   * - 32
     - The corner crossings and the low-gain two-tone record predated the modes, and the power bench
       could not run at sf or fs, which have no Liberty for the logic's leakage.
     - Documentation
     - At sf and fs the logic's leakage comes from the leakier of the ss and ff Liberty at the same
       temperature. ``make crossings`` runs the power and gain_ready benches too. The crossings and
       the low-gain two-tone record are rerun, and the low-gain note's open part is closed with the
       stress bench's low-gain state.
     - ``make crossings`` on the tree of commit 7595d23 met every row at the four crossings, the power
       and gain_ready benches included (the corner notes' section "Crossings"). The low-gain note's
       open part is closed with the stress bench's low-gain state (1.880 to 1.912 V on the gain select
       inverter at ff_cold_high). ``make two-tone-low-gain`` on the tree of commit 7595d23 ran past its
       bench's 20 minute time-out while CI and the crossings shared the machine; its five levels now
       run side by side, and the rerun on the tree of commit c26f6eb, with the polyphase and LO
       buffers extracted, took 4.2 min and gives -0.75 dBm at -20 dBm a tone at tt, against
       -0.78 dBm from the model in run A (the record "Two-tone input sweep in low gain at tt").
   * - 33
     - The image rejection under mismatch rested on the draw. The worst of ten samples moved from
       32.16 to 30.75 dB between two sign-off runs of unchanged cores, and a fresh draw of ten gave
       28.8 dB.
     - Risks image_rejection_mismatch
     - Not fixed. The error was split by device group (the note "I/Q error under mismatch"): the
       common-gate pairs set almost all of the gain error and half of the phase variance, and the LO
       buffers' transistors the other half. Three lengths of the common-gate pair with its replica and
       bleed reference were tried: 0.3 um gave 38.7 dB at worst over the ten samples at 1.2 dB of gain,
       but took the bleed reference to -16 mV of saturation margin at ss_hot_low; 0.2 and 0.25 um left
       47.6 and 6.9 mV; 0.3 um with a shorter bleed left the pair itself at 41.0 and 38.6 mV. The core
       is unchanged, and the 33 dB aim is missed. The pair needs headroom at ss_hot_low first.
     - image_rejection_mismatch, 31.12 dB at worst over ten samples with the LO path drawn, in the
       sign-off run. The record "Image rejection under mismatch outside CI" (``make irr-mismatch``, 30
       samples on other seeds): 0.130 dB and 1.34 degrees of spread, 30.68 dB at worst, and an
       estimated 1.8 percent of parts under 30 dB.
   * - 34
     - The model bench ran at its time-out. It ran its block and two-tone simulations one after
       another, about nine minutes at a corner against ten, and two clean-clone CI runs ended SIGNOFF
       FAIL with every model run timed out.
     - Risks CI on a loaded machine
     - The model bench runs its independent simulations side by side, at most six at once and one
       ngspice thread each: the two transistor two-tone levels, the block runs and the model's own
       compile. At tt on an idle machine it takes 1 min 17 s against 4 min 52 s one after another,
       with the same figures. Every bench's time-out is about three times its longest run in a
       whole sign-off run on shared cores, written beside it.
     - CI on a clean clone of commit 7595d23: 3042 s with two other runs beside it, every model
       bench finished, and venmix ended SIGNOFF OPEN with only the pending row open. On commit
       6d4c302, on an otherwise idle machine, CI took 4324 s (473 min of CPU on 8 cores) with the
       same verdicts. That is over the 30 minute aim, which stays unmet.
   * - 35
     - Conversion gain was undefined in the README and datasheet, the wake-up rows named the supply,
       which that figure omits, and "Image rejection" printed unfilled names.
     - Misleads a reader
     - Defined; supply withdrawn; the sign-off run's figures filled in.
     - None; documents only.
