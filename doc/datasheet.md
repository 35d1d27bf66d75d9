# VENMIX datasheet

VENMIX is a 2.45 GHz quadrature receive front end for a low-power radio SoC on SKY130. It takes the
antenna signal from a 50 ohm source through an off-chip gate coil, amplifies it in an inductively
degenerated cascode LNA, splits it into a balanced pair in a lumped Marchand balun, and converts it
to a 20 MHz IF in two double-balanced Gilbert mixer cores, I and Q. A two-stage RC-CR polyphase
splits the LO into quadrature, and a CML buffer for each path squares it for that path's switching
quad. Each path has its own load and source-follower pair. A constant-gm beta multiplier with
start-up biases every block, and one shared replica biases both common-gate pairs. The balun replaces
the usual active single-to-differential stage, and is sized by a scalable lumped transformer model
(the design note "Marchand balun").

With a 20 MHz IF the image at 2.41 GHz is another channel of the band. VENMIX delivers I and Q, and
the receiver after it rejects the image by combining them, in a complex filter or after its ADCs.
Every image rejection figure here assumes that this combination is ideal: exactly 90 degrees and
equal gain between the two IF paths after VENMIX, so that only VENMIX's own I/Q gain and phase
error limit the rejection.

VENMIX has a power-down mode and a low-gain mode, sequenced by a small control block, venmix_ctrl,
in the kit's sky130_fd_sc_hd cells at VDD. With EN low it draws 0.09 uA at tt. After EN rises the
bias starts first, the RF blocks follow, and READY rises 1.06 us later. In low gain a steering
cascode beside the LNA's cascode takes most of the signal current to the LNA's supply, which lowers
the gain by about 17 dB and raises the IIP3 to about -1 dBm, with the input match kept.

The circuits use nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po only. The coils are lumped
models with a Q of 8. The mixer core, the LO polyphase and the LO buffer are drawn and extracted,
and the core and the buffer are placed twice. The section "Coil Q" gives the chain's figures with the coils at their geometry's own Q.

## Block diagram

```
                     EN  GAIN_LOW  CLK  RST_N
                      |     |       |     |
                   +--v-----v-------v-----v--+
                   | venmix_ctrl (sc_hd, VDD) |--> READY
                   +----+--------+--------+--+
                     BIAS_EN   RF_EN   LOW_GAIN
                        |        |        |
 beta multiplier <------+        |        |
 and its outputs <---------------+        |
                                          v
 50 ohm    Lg (off chip, Q 30)        steering                          +--> core I --> load I --> IF buffer I --> IFOUTIP/IFOUTIN
 source --------/\/\/------+-- RFIN --> LNA --> balun --RFP/RFN--------+                                          (1k || 1pF)
                           |           (Ls, Ld    (two coupled         +--> core Q --> load Q --> IF buffer Q --> IFOUTQP/IFOUTQN
                         Cpad           Q 8)       sections)                                                      (1k || 1pF)

 LOINP/LOINN (2.43 GHz, 50 ohm a side) --> polyphase (2 stages) --> LO buffer I --> quad of core I
                                                                --> LO buffer Q --> quad of core Q

 beta multiplier with start-up --> LNA, shared common-gate bias (CG, VBP of both cores), LO buffers, IF buffers
```

## Pins

| Pin | Direction | Function | DC level at tt, on | In power-down |
|---|---|---|---|---|
| RFIN | input | RF input, to the off-chip gate coil. AC-coupled on chip by 6 pF of MIM | no DC path | no DC path. The gate behind the coupling sits at VSS, so the input is not matched |
| LOINP, LOINN | input | Differential LO, 50 ohm each side. AC-coupled on chip by 3 pF into the polyphase, which returns them to VSS through 10 kohm | no DC path | as on. The LO may keep running, and the LO buffers then hold their gates and loads at VSS |
| IFOUTIP, IFOUTIN | output | Differential IF of the I path, source followers, DC-coupled | 0.63 V | followers and sinks off, the outputs float near VDD less a threshold (1.51 V at tt, 1.31 to 1.64 V over the corners, from the power bench on commit 6574c9e) |
| IFOUTQP, IFOUTQN | output | Differential IF of the Q path, source followers, DC-coupled | 0.63 V | as the I path |
| EN | input, CMOS | Receiver enable, active high. Low clears the control block at once, with no clock | | low |
| GAIN_LOW | input, CMOS | Gain request, high for low gain. Synchronised to CLK | | any |
| CLK | input, CMOS | SoC reference clock, 32 MHz. May stop while EN is low | | may stop |
| RST_N | input, CMOS | Reset, active low, acts as EN does | | any |
| READY | output, CMOS | High once the chain has settled at the selected gain | | low |
| VDD | supply | 1.8 V nominal, for the analog blocks and the control block | | |
| VSS | ground | Ground and substrate | 0 V | 0 V |

The CMOS pins are sky130_fd_sc_hd levels at VDD. EN and RST_N must come from glitch-free registers.
Inside, the control block drives BIAS_EN, RF_EN and LOW_GAIN into the analog blocks, each through
a resistive tap at 0.95 of its level, so that no NMOS gate holds the whole 1.98 V to its body. The
taps draw about 4 uA each from the control block's outputs while they are high and nothing in
power-down.

For RF above the LO (the wanted channel at LO + IF) the I output leads the Q output by 90 degrees at
the IF. The image at LO - IF gives Q leading I. The IF DC level is the common mode with the LO at DC
balance and no RF, from the power bench.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| RF frequency | 2.4 | 2.45 | 2.5 | GHz |
| LO frequency, for a 20 MHz IF | | 2.43 | | GHz |
| LO drive, sine on each side from 50 ohm, open-circuit peak | | 0.32 | | V |
| RF source | | 50 | | ohm |
| Gate coil, off chip, Q 30 | | 6.8 | | nH |
| IF load of each path, differential | | 1 kohm in parallel with 1 pF | | |
| CLK | | 32 | | MHz |

The figures below assume the pad and routing estimate of 0.25 pF at RFIN (0.2 pF for a pad with
its ESD diodes and 0.05 pF of routing).

## Modes

| Mode | EN | GAIN_LOW | READY | Supply | Conversion gain, worse path | NF, LNA and balun | IIP3, model | S11, 2.4 to 2.5 GHz |
|---|---|---|---|---|---|---|---|---|
| Power-down | low | any | low | 0.09 uA at tt, 0.69 uA at ff, 1.98 V, 85 C | | | | not matched |
| Waking | rising | any | low | rises to the on current | settling | | | |
| High gain | high | low | high | 10.70 mA, 19.25 mW | 20.17 dB (16.87 at ss_cold) | 2.49 dB (3.68 at ss_hot) | -10.37 dBm (-11.44 at ff_cold_high) | -15.8 dB (-11.6 at ss_cold) |
| Low gain | high | high | high | 10.51 mA, 18.93 mW | 2.75 dB (-0.13 at ss_cold) | 13.39 dB (15.42 at ss_hot) | -0.78 dBm (-1.41 at ss_cold) | -15.1 dB (-10.9 at ss_cold) |

Each figure is at tt, with the worst of the six corners in brackets, from run A below. The supply is
read from the chain transient while converting (chain_low, which runs both gains), and in
power-down from the power bench after 1 ms with EN low and CLK stopped, with the control block's
leakage added from its netlist synthesised onto the sky130_fd_sc_hd Liberty at or above the corner's
temperature. The step from high to low gain is 16.89 to 17.93 dB over the corners and the two paths.
In low gain the LNA's M1 keeps its current and its own distortion, so the IIP3 rises by the step at
the mixer's share only, and the noise figure follows the lost gain.

Power-down supply at each corner, run A:

| Corner | Analog (uA) | Control block (uA) | Total (uA) |
|---|---|---|---|
| tt | 0.0006 | 0.087 | 0.088 |
| ss_hot | 0.004 | 0.427 | 0.431 |
| ss_cold | 0.0003 | 0.0001 | 0.0004 |
| ff_cold | 0.0006 | 0.0005 | 0.0011 |
| ss_hot_low | 0.004 | 0.427 | 0.431 |
| ff_cold_high | 0.0006 | 0.0005 | 0.0011 |
| ff, 1.98 V, 85 C | 0.019 | 0.670 | 0.689 |

The largest analog leakage at ff and 85 C is the LNA's M1 and M2, about 8 nA (``signoff sim
signoff/venmix.toml power`` on commit 9974be6). With EN low no
current flows, so at 1.98 V every NMOS gate that a resistor ties to VDD holds the whole supply to its
body, 30 mV over the 1.95 V rating. The LO may keep running in power-down, as it will while the
synthesiser serves the transmitter, so the LO buffers then open their load supply and hold their
gates and loads at VSS, and the LO on the quad gates adds only 0.5 mV to the supply (1.981 V at
ff_cold_high, from the stress bench's power-down state in run A). That row is open, with three
recorded attempts (the note "Device voltage in power-down").

## Power-up and gain timing

![power-up timing](plots/ctrl_timing.png)

The picture is the control block's testbench at its default counts (``make ctrl-diagram``). EN is
synchronised by two flops, so BIAS_EN rises on the third CLK edge after EN. RF_EN follows eight
cycles later and READY 24 cycles after that. A change of GAIN_LOW while READY is high drops READY,
moves LOW_GAIN on the next cycle and raises READY 16 cycles later, 20 edges after the change. EN low
drops every output at once, with no clock.

| Event | Cycles of CLK | Time | Settling it covers, worst corner (runs A and F) |
|---|---|---|---|
| EN to BIAS_EN | 3 | 94 ns | |
| BIAS_EN to RF_EN | 8 | 250 ns | bias reference within 5 percent, 45 ns (ss_cold) |
| RF_EN to READY | 24 | 750 ns | all four IF common modes within 5 percent, 427 ns (ss_hot) |
| GAIN_LOW change to READY | 20 | 625 ns | steering gates and cascode node within 5 percent, 304 ns (ss_cold) |

With the control block co-simulated in the analog power bench, after 1 ms of power-down the bias
reference and all four IF common modes are within 5 percent of their final values 0.48 to 0.74 us
after EN rises, and READY rises at 1.06 us (run A). The start-up fires again at every corner: the
reference ends at 25.0 to 65.9 uA. The gain settling comes from ``make gain-switch`` (run F). The own
rows ready_after_wake and ready_after_gain_change hold READY behind the analog settling in the
co-simulated power and gain_ready benches: at every corner READY rises at least 0.32 us after the
wake-up has settled and at least 0.19 us after the IF has settled at a new gain (run A). The
control block is 79 cells in 952 um2 on a 60 by 60 um die, with 0.56 ns of setup and 0.16 ns of hold
slack over its slow and fast Liberty corners with a 5 percent derate, and no DRC or antenna
violation (`make ctrl-flow` on commit 508f2d7, the note "Control logic").

## Electrical characteristics

Min and max are the least and greatest over six corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C,
high resistors and capacitors), ss_cold (1.62 V, -40 C, high), ff_cold (1.98 V, -40 C, low), and
two corners of our own, ss_hot_low (1.62 V, 85 C, low) and ff_cold_high (1.98 V, -40 C, high).
Typ is tt. The source column says what was simulated. In every case the LNA, balun, IF buffers, loads
and biases are schematics with estimated wire loads, and "extracted" means that both mixer cores,
the polyphase and both LO buffers are the extracted layout (capacitance only), with estimated wire
loads on the nets between blocks. Conversion gain is the IF differential amplitude over the
available source voltage, half the open-circuit voltage of the 50 ohm source. The run column refers
to the runs listed below the table.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Conversion gain, worse path | RF 2.45 GHz at -40 dBm, LO 2.43 GHz, high gain | 16.87 | 20.17 | 21.82 | dB | transistors, extracted | A |
| Conversion gain, I path | as above | 16.91 | 20.17 | 21.83 | dB | transistors, extracted | A |
| Conversion gain, Q path | as above | 16.87 | 20.20 | 21.82 | dB | transistors, extracted | A |
| Conversion gain, worse path, ten mismatch samples at tt | as above | 19.46 | | 20.30 | dB | transistors, extracted | A |
| Conversion gain, model, I path | as above | 16.96 | 20.20 | 21.86 | dB | model | A |
| Model gain against transistors, worse path, magnitude | as above | | 0.03 | 0.07 | dB | model and transistors | A |
| Conversion gain, worse path, low gain | as above, low gain | -0.13 | 2.75 | 4.26 | dB | transistors, extracted | A |
| Gain step, high to low gain, either path | as above | 16.89 | 17.42 | 17.93 | dB | transistors, extracted | A |
| Model gain against transistors in low gain, worse path, magnitude | as above, low gain | | 0.03 | 0.07 | dB | model and transistors | A |
| Image rejection, ideal IF combination | high gain, from the I/Q gain and phase error | 43.33 | 53.29 | 65.62 | dB | transistors, extracted | A |
| Image rejection, ten mismatch samples at tt | as above | 31.12 | | 48.55 | dB | transistors, extracted | A |
| Image rejection, thirty mismatch samples at tt | as above, seeds apart from CI's | 30.68 | | 58.49 | dB | transistors, extracted | H |
| Image rejection, model, 20 MHz IF | as above | 43.22 | 53.40 | 65.48 | dB | model | A |
| Model image rejection against transistors, magnitude | as above | | 0.11 | 0.30 | dB | model and transistors | A |
| I/Q gain error, Q over I | as above | -0.102 | 0.027 | 0.027 | dB | transistors, extracted | A |
| I/Q phase error, I over Q less 90 degrees | as above | -0.40 | 0.18 | 0.18 | deg | transistors, extracted | A |
| I/Q gain and phase error, one sigma over thirty mismatch samples | as above | | 0.130, 1.34 | | dB, deg | transistors, extracted | H |
| I/Q LO phase error at the quad gates | LO only, both cores loading | -0.107 | 0.068 | 0.068 | deg | transistors, extracted | A |
| LO differential peak at the quad gates, lesser path | as above | 0.282 | 0.365 | 0.419 | V | transistors, extracted | A |
| Supply power while converting | RF -40 dBm, high gain | 10.17 | 19.25 | 25.89 | mW | transistors, extracted | A |
| Supply current in power-down | EN low for 1 ms, CLK stopped, control block included | 0.0004 | 0.088 | 0.43 | uA | transistors, extracted and synthesised logic | A |
| Supply current in power-down at ff, 1.98 V, 85 C | as above | | | 0.69 | uA | transistors, extracted and synthesised logic | A |
| Wake-up, bias reference and IF common modes within 5 percent | from EN rising after 1 ms of power-down | 0.48 | 0.58 | 0.74 | us | transistors, extracted, venmix_ctrl co-simulated | A |
| READY after EN rises | as above | | 1.06 | | us | as above | A |
| READY after the wake-up has settled, margin | as above | 0.32 | 0.48 | 0.59 | us | as above | A |
| READY after the IF has settled at a new gain, margin | GAIN_LOW high, then low | 0.19 | 0.32 | 0.38 | us | as above | A |
| Bias reference after the wake-up | as above | 25.0 | 40.4 | 65.9 | uA | as above | A |
| IIP3, model, I path | tones 2.46 and 2.47 GHz at -30 dBm each, LO 2.44 GHz, worse side | -11.44 | -10.37 | -9.04 | dBm | model | A |
| IIP3, transistor two-tone, I path | as above | -11.29 | -10.29 | -8.91 | dBm | transistors, extracted | A |
| Model IIP3 against transistors, magnitude | as above | | 0.08 | 0.17 | dB | model and transistors | A |
| IM3 slope, -36 to -30 dBm a tone | as above | 2.90 | 2.94 | 3.00 | dB/dB | transistors, extracted | A |
| IIP3 in low gain, model, I path | as above at -20 dBm each, low gain | -1.41 | -0.78 | -0.67 | dBm | model | A |
| Input S11, 2.4 to 2.5 GHz, greatest | pad estimate, high gain | | -15.8 | -11.6 | dB | transistors, extracted cores loading | A |
| Input S11 in low gain, 2.4 to 2.5 GHz, greatest | as above, low gain | | -15.1 | -10.9 | dB | transistors, extracted cores loading | A |
| Noise figure of LNA and balun, 2.4 to 2.5 GHz, greatest | LO at DC balance, high gain | 1.59 | 2.49 | 3.68 | dB | .noise, extracted cores loading | A |
| Noise figure of LNA and balun in low gain | as above, low gain | 11.37 | 13.39 | 15.42 | dB | .noise, extracted cores loading | A |
| Whole-chain noise figure, I path, estimate | 2.4 to 2.5 GHz, greatest, high gain | 5.73 | 7.89 | 10.42 | dB | .noise, quads at LO balance, mixer cores extracted, estimate | B |
| Balun-output CMRR, 2.2 to 2.7 GHz, least | LO at DC balance | 30.2 | 37.7 | | dB | transistors AC, extracted cores loading | A |
| Balun-output CMRR, ten mismatch samples at tt | as above | 31.3 | | | dB | transistors AC, extracted cores loading | A |
| IF differential offset, worse path, ten mismatch samples at tt | RF -40 dBm | -13.0 | | 15.7 | mV | transistors, extracted | A |
| IF differential offset, no mismatch | RF -40 dBm | 0.001 | 0.003 | 0.004 | mV | transistors, extracted | A |
| IF pole | single pole fitted at 100 MHz | 285 | 385 | 543 | MHz | transistors AC, extracted cores | A |
| Gain fall from 1 to 100 MHz IF, I path | RF -40 dBm at LO + IF, LO 2.43 GHz | 0.15 | 0.29 | 0.53 | dB | model | D |
| LNA mu, 0.1 to 10 GHz, least | high gain | 1.060 | 1.076 | 1.097 | | transistors, LNA alone | A |
| Bias reference after a 100 us supply ramp | RF and LO off | 25.0 | 40.4 | 65.9 | uA | transistors, extracted | A |
| Largest MOSFET terminal voltage | operating point and LO swing, high and low gain | | 1.73 | 1.93 | V | transistors, extracted | A |
| Largest MOSFET terminal voltage in power-down | every enable low, LO running at 0.32 V a side | 1.62 | 1.80 | 1.981 | V | transistors, extracted | A, open |
| Least Vds - Vdsat of a conducting MOSFET | operating point, both gains, start-up sense pair, string switch and LO supply headers excepted | 0.11 | 0.39 | | V | transistors, extracted | A |

Runs:

- A: the `signoff run` of every configuration in signoff/ that `make check` makes, in `.ci/run` on a
  clean clone of commit 7595d23, 2026-12-26, with the mixer core, the polyphase and the LO buffer
  drawn and extracted. venmix ended SIGNOFF OPEN, with only the power-down device voltage open and
  pending, and venmix_core, venmix_lopoly and venmix_lobuf SIGNOFF PASS. The same `.ci/run` on
  clean clones of commits e26c7eb and 6d4c302 gave the same value for every row of venmix.
- B: `make plots` (`signoff sim` of s11, nf, cmrr and chain_noise at every corner), 2026-12-25, on
  the tree of commit 0c34ba0, before the LO path was drawn. The S11, noise and CMRR rows of run A
  equal it; the whole-chain estimate was not rerun.
- C: `make two-tone` (`signoff sim records/venmix.toml two_tone --corner tt`), 2026-12-25, on the
  tree of commit 0c34ba0, before the LO path was drawn, and `make two-tone-low-gain`, 2026-12-26,
  on the tree of commit c26f6eb, with the mixer core, the polyphase and the LO buffer extracted.
- D: `make if-sweep` (`signoff sim records/venmix.toml if_sweep` at every corner), 2026-12-25, on
  the tree of commit 85b76df.
- E: `make image-tone` and `make lo-imbalance`, 2026-12-25, on the tree of commit 692c0b8, before
  the LNA's load was re-centred and the LO path drawn. That tree estimated 54.31 dB of image
  rejection at tt, against 53.29 dB in run A, and neither record was rerun.
- F: `make gain-switch` (`signoff sim records/venmix.toml gain_switch` at every corner), 2026-12-25,
  on the tree of commit 85b76df.
- G: `make geometric-q`, 2026-12-25, on the tree of commit 85b76df.
- H: `make irr-mismatch` (`signoff sim signoff/venmix.toml chain_cg --corner tt --samples 30 --seed 3`),
  2026-12-26, on the tree of commit 5e4a8ba, whose circuits are those of run A.

The model is the real-number SystemVerilog model in model/, run in Icarus at a 5 ps step with the
parameters that the model bench fits from each block's own runs at the same corner. It carries both
paths, each with its own gain, IF pole and IF buffer. The I/Q phase comes from the LO bench's phase
error at the quad gates and from the Q core's conversion phase against its own LO, relative to the I
core's, read in the mixer's block run. In low gain the LNA's terms come from its own low-gain block
runs. The mu row holds no core, because the stability bench takes the LNA alone as a two-port.

## Image rejection

Both paths are the same cells, so at the corners without mismatch the I/Q error comes from the
polyphase's loading and the buffers, and the rejection is 43.3 dB or more (ss_hot, run A). Under
mismatch the common-gate pairs of the two cores set almost all of the gain error and half of the
phase variance: their current error lands in the switches and moves the pole at each quad's sources,
whose phase at 2.45 GHz goes straight into the IF. The LO buffers' transistors set the other half of
the phase variance, and the bleeds, quads, polyphase and the rest add little. The note "I/Q error
under mismatch" splits the error by device group.

The worst of CI's ten samples at tt has 31.12 dB (sample 9, run A), against the row's 30 dB. We
aimed at 33 dB, and did not reach it. A common-gate pair at 0.3 um, with its replica and bleed
reference, halved the pair's share and gave 38.7 dB at worst over the ten samples, at 1.2 dB of
gain, but left the bleed reference or the pair itself under the 50 mV saturation margin at
ss_hot_low at every length that helps (0.2, 0.25 and 0.3 um, and 0.3 um with a shorter bleed), so
the core is unchanged. The pair needs more headroom at ss_hot_low before it can be lengthened.

Thirty samples on seeds apart from CI's (``make irr-mismatch`` on the tree of commit 5e4a8ba, whose
circuits are those of run A) give the spread that the row rests on:

| Figure | Value |
|---|---|
| I/Q gain error, mean and one sigma | 0.028 dB, 0.130 dB |
| I/Q phase error, mean and one sigma | -0.02 degrees, 1.34 degrees |
| Correlation of gain and phase error | -0.78 |
| Worst of 30 samples | 30.68 dB |
| Estimated fraction of parts under 30 dB | 1.8 percent |
| Estimated chance that a set of ten has one under 30 dB | 17 percent |

The fraction comes from a bivariate normal fitted to the 30 samples' gain and phase errors (the record
"Image rejection under mismatch outside CI").

| Case | Rejection (dB) | Run |
|---|---|---|
| Six corners, least (ss_hot) | 43.3 | A |
| Ten mismatch samples at tt, least (sample 9) | 31.12 | A |
| Thirty mismatch samples at tt outside CI, least | 30.68 | H |
| Model, 1 to 100 MHz IF, least over the band and the corners (ss_hot) | 48.7 | D |
| Image tone at 2.41 GHz applied directly at tt, against 54.31 dB estimated in the same run | 54.27 | E |
| LO pins driven 1 dB and 5 degrees out of balance, tt | 54.46 | E |

The direct reading includes the LNA and balun's 0.18 dB of gain slope between 2.41 and 2.45 GHz,
which the estimate does not see (the record "Image rejection read directly"). LO pin imbalance is
common mode at the polyphase and leaves the LO phase error at 0.07 degrees (the record "LO pins
driven out of balance").

Across the IF band the model holds the rejection within 0.1 dB of its 20 MHz value from 1 to
100 MHz at every corner, because both paths have the same IF pole at each corner (the record
"Conversion gain and image rejection against IF frequency", run D). The model's rejection at 20 MHz
is within 0.30 dB of the transistor chain's at every corner (run A). A mismatch between the two
paths' IF poles would tilt the rejection across the band, and no mismatch sample of the model was
run.

## Supply current by block

Operating-point currents from the stress bench in run A, RF and LO off. The common-gate pairs'
current, bleeds included, is read from the balun secondaries that return it to ground. The bias
figure includes the mirror outputs into every block's replica. The LO buffers are drawn and their
extracted devices have no schematic names, so their figure is the supply current less every other
block's and the shared common-gate bias's diode, and it holds the few microamperes that no block
claims, such as the start-up string. The shared common-gate bias is that diode, whose replica and
bleed reference the block figures leave out.

| Block | tt (mA) | Least (mA) | Greatest (mA) |
|---|---|---|---|
| LNA | 3.50 | 2.03 (ss_cold) | 5.14 (ss_hot_low) |
| Two mixer cores, common-gate pairs and bleeds | 1.78 | 0.98 (ss_cold) | 2.51 (ss_hot_low) |
| Two LO buffers | 2.10 | 1.26 (ss_cold) | 3.18 (ss_hot_low) |
| Two IF buffers | 2.79 | 1.69 (ss_cold) | 4.35 (ss_hot_low) |
| Bias and replicas | 0.38 | 0.24 (ss_cold) | 0.62 (ss_hot_low) |
| Shared common-gate bias | 0.08 | 0.04 (ss_cold) | 0.12 (ss_hot_low) |
| Total | 10.64 | 6.24 (ss_cold) | 15.91 (ss_hot_low) |

A constant-gm bias runs the most current at ss with low resistors and the least at ss_cold, so the
gm of every stage, and with it the gain, moves far less than the current does. The chain draws
10.70 mA at tt while converting, and 10.51 mA in low gain, where the LNA's M1 sits 0.09 V lower
(the chain_low run of run A).

## Linearity

The model's IIP3 stays within 0.17 dB of the transistor two-tone at every corner, at -30 dBm a tone
(run A). That level lies in the cubic region at every corner, as the IM3 slope of 2.90 to 3.00 dB/dB between
-36 and -30 dBm a tone shows. The model bench fits each block's cubic term from short single-tone
runs of that block alone, with the LNA's taken on linear terminations equal to the common-gate input
and the mixer's referred to an ideal source behind the balun's output impedance, so that the pair's
distortion current that returns through the balun is counted once.

The IF followers leave saturation first at large inputs. Scaled linearly from the -40 dBm operating
point of chain_cg in the sign-off run on the tree of 692c0b8, before the LNA's load was re-centred
for 0.17 dB more gain (the least follower output less its sink's Vdsat, against half the
differential IF swing of the worse path), a single tone takes one follower out of saturation near
the input levels below. Two equal tones reach the same peak 6 dB lower a tone. Compression ahead of
the followers raises the real levels a little, so these are estimates.

| Corner | Sink margin (V) | Single tone (dBm) | Two tones, a tone (dBm) |
|---|---|---|---|
| tt | 0.47 | -10.8 | -16.8 |
| ss_hot | 0.30 | -12.6 | -18.6 |
| ss_cold | 0.43 | -8.5 | -14.5 |
| ff_cold | 0.66 | -9.4 | -15.4 |
| ss_hot_low | 0.16 | -19.6 | -25.6 |
| ff_cold_high | 0.73 | -7.5 | -13.5 |

The transistor two-tone at tt from -40 to -20 dBm a tone, with the model's curve beside it, is in
the record "Two-tone input sweep at tt" (run C).

In low gain the LNA's M1 keeps all its current and its own distortion, and the mixer and IF buffer
see 17 dB less signal. The model gives -0.78 dBm at tt and -1.41 dBm at worst (ss_cold) at -20 dBm a
tone (run A). The transistor two-tone in low gain at tt gives -0.75 dBm at -20 dBm a tone, with an IM3
slope of 2.87 dB/dB, and leaves the cubic region above -20 dBm a tone (the record "Two-tone input
sweep in low gain at tt", run C).

## Noise

The noise figure row covers the LNA and balun with both mixer cores loading the balun, from .noise.
ngspice has no periodic noise analysis, so the whole chain's figure is an estimate from .noise with
the switching quads held at their LO balance point. It counts the common-gate pairs and bleeds at
the I quad's sources and the I path's mixer load and IF buffer at its IF, and leaves out both quads'
own noise, image-band folding, noise converted by the LO harmonics, switch noise while the quad
commutates, and converted flicker noise (the note "Whole-chain noise figure estimate"). The Q path is
the same cells, so the I path stands for both. The figure is that of one path alone. Ideal
combination of I and Q adds the wanted signal in amplitude and the two cores' own noise in power,
which would lower it by up to 3 dB of the cores' share, but no run here simulates the combined output.

In low gain the noise figure of the LNA and balun is 11.4 to 15.4 dB, because 20 of the 24 cascode
fingers send M1's signal to the supply while M1's noise and the balun's loss stay (run A).

## Curves

Each picture names its source and run in its footnote.

| Curve | Picture |
|---|---|
| Conversion gain against IF frequency, 1 to 100 MHz, every corner (model, run D) | ![gain against IF](plots/if_gain.png) |
| Image rejection against IF frequency, 1 to 100 MHz, every corner (model, run D) | ![image rejection against IF](plots/if_irr.png) |
| IF fundamental and IM3 against input power, model with transistor points at tt (run C) | ![two-tone](plots/two_tone.png) |
| Input S11, every corner (run B) | ![S11](plots/s11.png) |
| Noise figure of LNA and balun, every corner, and the whole-chain estimate at tt (run B) | ![NF](plots/nf.png) |
| Balun-output CMRR, every corner (run B) | ![CMRR](plots/cmrr.png) |

## Layout

The mixer core is drawn by layout/venmix_mixer_core.py and placed twice, once for each path: the
switching quad common-centroid in four islands of six fingers mirrored about the centre, so that
every switch holds the same share of end fingers, the common-gate pair in two-finger units whose
centroids coincide, and the bleed pair at 0.5 um in one n-well. VSS shields run between the LO buses
and the quad's source and IF buses. It measures 21.4 by 18.6 um (399 um2), holds 94 fF of wiring,
has no DRC error in the kit's KLayout deck or in Magic's full rules, and matches its netlist in LVS
(run A).

![mixer core layout](mixer_core_layout.png)

The LO polyphase is drawn by layout/venmix_lopoly.py ("LO polyphase layout"). Every resistor and
MIM of a stage is a pair of equal units, and each tier places its four branches mirrored about the
block's axis (dummy, 1, 2, 3, 4, 4, 3, 2, 1, dummy), so every branch has its centroid there and the
same neighbours at the same pitch. The four outputs run equally long on met2 between VSS lines, the
I pair to the left buffer and the Q pair to the right. It measures 115.1 by 101.1 um (11628 um2) and
holds 644 fF of wiring. The LO buffer is drawn by layout/venmix_lobuf.py ("LO buffer layout") and
placed twice: the CML pair in one diffusion with its drain strips in the order A B B A A B B A A B
and a dummy at each end, the tail fingers and both mirror units in one row at L 0.5 um, and the loads,
coupling capacitors and bias resistors each a mirrored pair. It measures 53.7 by 107.0 um (5741 um2)
and holds 401 fF of wiring. Both have no DRC error in the kit's KLayout deck or in Magic's full rules,
match their netlists in LVS (36 devices and 7 ports, 18 devices and 8 ports, the shorted dummies
dropped), and carry their own conversion gain row with the block extracted, 18.21 dB and 18.12 dB at
worst against 14 dB (run A). The shared common-gate bias, the coils and the other blocks are not
drawn.

| LO polyphase | LO buffer |
|---|---|
| ![LO polyphase layout](lopoly_layout.png) | ![LO buffer layout](lobuf_layout.png) |

The balun is not drawn, and its area comes from the geometry that the balun script sizes. Each of
its two sections is a bifilar pair of met5 over met4 square spirals, 889 um on a side, so the two
take 1.58 mm2. The twelve MIMs add 1780 um2 and the four equaliser resistors 224 um2, so the balun
is 1.58 mm2, about 1.8 by 0.9 mm with the sections side by side (the design note "Marchand
balun"). The LNA's two on-chip coils are lumped models and have no area here.

## Using the model

The model's parameters are written by the model bench for the corner that signoff gives it, as
model_parameters.txt in its run folder, and model_parameters_low.txt for low gain.
`python -m measure.model_run PARAMETERS` runs the gain and the two-tone on a parameter file. The model
carries both paths' gains, IF poles and cubic terms, the balun's imbalance, the LO phase error and
the Q core's conversion phase, so it gives the image rejection against IF. It has no noise, no
mismatch and no LO harmonics other than those of its smooth limiter.

## Coil Q

Every row takes the specification's coils, lumped models with a Q of 8. The balun's windings and the
LNA's coils as drawn from their own geometry reach less: the section's windings have a line Q of 5.7
at 2.45 GHz. ``make geometric-q`` reruns chain_cg, nf and cmrr at every corner with every coil and
winding at its geometry's own loss, the MIMs and the equaliser as sized at Q 8, beside the same
benches at Q 8 (run G).

| Figure | Q 8, tt | Geometric Q, tt | Q 8, worst | Geometric Q, worst |
|---|---|---|---|---|
| Conversion gain, worse path (dB) | 20.53 | 19.16 | 17.24 (ss_cold) | 15.75 (ss_cold) |
| Noise figure of LNA and balun (dB) | 2.49 | 2.77 | 3.68 (ss_hot) | 4.08 (ss_hot) |
| Balun-output CMRR, least from 2.2 to 2.7 GHz (dB) | 37.7 | 33.3 | 30.2 (ss_cold) | 27.9 (ss_cold) |

At the geometric Q the chain loses 1.3 to 1.5 dB of gain and gains 0.2 to 0.4 dB of noise figure,
and every one of these figures still meets its limit.

## Not covered

- The image rejection assumes ideal combination of I and Q after VENMIX. An error of the receiver's
  own combination adds to VENMIX's I/Q error.
- The model's image rejection across the IF band has no mismatch, so it does not show a tilt from
  unequal IF poles of the two paths.
- In power-down at 1.98 V the NMOS gates that resistors tie to VDD hold the whole supply to their
  bodies, 30 mV over the 1.95 V rating, and the LO, which may keep running, adds 0.5 mV on the quad
  gates (1.981 V at ff_cold_high). The own row for it stays open with three recorded attempts. The
  device voltages through the EN and LOW_GAIN transitions are not judged.
- The device voltage and saturation rows cover the analog devices, in high gain, in low gain and in
  power-down with the LO running, at every corner. They leave out the control block's
  sky130_fd_sc_hd cells, which run from VDD and hold the whole supply. The kit characterises those
  cells at 1.60 V (ss), 1.80 V (tt) and 1.95 V (ff), and no Liberty exists at 1.98 V. The control
  block's timing is signed off at ss, 1.60 V, 100 C and ff, 1.95 V, -40 C, and its leakage at the
  1.98 V corners is read from the Liberty at 1.95 V.
- The differential IF offset reaches 14.6 mV over the ten mismatch samples, and the project holds it
  to 20 mV. A DC-coupled stage after VENMIX must accept 20 mV of differential offset.
- The pad, ESD and routing at RFIN are an estimate, not a drawn pad.
- The mixer core, the polyphase and the LO buffer are drawn. The LNA, balun, IF buffers, loads and
  biases are schematics with estimated wire loads, and so are the routes between blocks.
