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

The circuits use nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po only. The coils are lumped
models with a Q of 8 outside the drawn core, and the mixer core is drawn and extracted and placed
twice.

## Block diagram

```
 50 ohm    Lg (off chip, Q 30)                                          +--> core I --> load I --> IF buffer I --> IFOUTIP/IFOUTIN
 source --------/\/\/------+-- RFIN --> LNA --> balun --RFP/RFN--------+                                          (1k || 1pF)
                           |           (Ls, Ld    (two coupled         +--> core Q --> load Q --> IF buffer Q --> IFOUTQP/IFOUTQN
                         Cpad           Q 8)       sections)                                                      (1k || 1pF)

 LOINP/LOINN (2.43 GHz, 50 ohm a side) --> polyphase (2 stages) --> LO buffer I --> quad of core I
                                                                --> LO buffer Q --> quad of core Q

 beta multiplier with start-up --> LNA, shared common-gate bias (CG, VBP of both cores), LO buffers, IF buffers
```

## Pins

| Pin | Direction | Function | DC level at tt |
|---|---|---|---|
| RFIN | input | RF input, to the off-chip gate coil. AC-coupled on chip by 6 pF of MIM | no DC path |
| LOINP, LOINN | input | Differential LO, 50 ohm each side. AC-coupled on chip by 3 pF into the polyphase, which returns them to VSS through 10 kohm | no DC path |
| IFOUTIP, IFOUTIN | output | Differential IF of the I path, source followers, DC-coupled | 0.58 V |
| IFOUTQP, IFOUTQN | output | Differential IF of the Q path, source followers, DC-coupled | 0.58 V |
| VDD | supply | 1.8 V nominal | |
| VSS | ground | Ground and substrate | 0 V |

For RF above the LO (the wanted channel at LO + IF) the I output leads the Q output by 90 degrees at
the IF. The image at LO - IF gives Q leading I. The IF DC level is the least instantaneous level of
a follower output with -40 dBm at the input, so it holds about 15 mV of signal.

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

The figures below assume the pad and routing estimate of 0.25 pF at RFIN (0.2 pF for a pad with
its ESD diodes and 0.05 pF of routing).

## Electrical characteristics

Min and max are the least and greatest over six corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C,
high resistors and capacitors), ss_cold (1.62 V, -40 C, high), ff_cold (1.98 V, -40 C, low), and
two corners of our own, ss_hot_low (1.62 V, 85 C, low) and ff_cold_high (1.98 V, -40 C, high).
Typ is tt. The source column says what was simulated. In every case the LNA, balun, polyphase, LO
buffers, IF buffers and biases are schematics with estimated wire loads, and "extracted cores" means
that both mixer cores are the extracted layout (capacitance only). The run column refers to the
runs listed below the table.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Conversion gain, worse path | RF 2.45 GHz at -40 dBm, LO 2.43 GHz | 17.08 | 20.36 | 21.88 | dB | transistors, extracted cores | A |
| Conversion gain, I path | as above | 17.09 | 20.36 | 21.91 | dB | transistors, extracted cores | A |
| Conversion gain, Q path | as above | 17.08 | 20.38 | 21.88 | dB | transistors, extracted cores | A |
| Conversion gain, worse path, ten mismatch samples at tt | as above | 19.32 | | 20.59 | dB | transistors, extracted cores | A |
| Conversion gain, model, I path | as above | 17.15 | 20.40 | 21.95 | dB | model | A |
| Model gain against transistors, magnitude | as above | | 0.04 | 0.09 | dB | model and transistors | A |
| Image rejection, ideal IF combination | as above, from the I/Q gain and phase error | 49.0 | 54.3 | 59.5 | dB | transistors, extracted cores | A |
| Image rejection, ten mismatch samples at tt | as above | 32.2 | | 46.3 | dB | transistors, extracted cores | A |
| I/Q gain error, Q over I | as above | -0.044 | 0.020 | 0.020 | dB | transistors, extracted cores | A |
| I/Q phase error, I over Q less 90 degrees | as above | -0.28 | 0.18 | 0.18 | deg | transistors, extracted cores | A |
| I/Q LO phase error at the quad gates | LO only, both cores loading | -0.091 | 0.061 | 0.061 | deg | transistors, extracted cores loading | A |
| LO differential peak at the quad gates, lesser path | as above | 0.323 | 0.425 | 0.498 | V | transistors, extracted cores loading | A |
| Supply power while converting | RF -40 dBm | 10.21 | 19.30 | 25.99 | mW | transistors, extracted cores | A |
| IIP3, model, I path | tones 2.46 and 2.47 GHz at -30 dBm each, LO 2.44 GHz, worse side | -10.97 | -9.83 | -8.46 | dBm | model | A |
| IIP3, transistor two-tone, I path | as above | -10.78 | -9.70 | -8.32 | dBm | transistors, extracted cores | A |
| Model IIP3 against transistors, magnitude | as above | | 0.13 | 0.24 | dB | model and transistors | A |
| IM3 slope, -36 to -30 dBm a tone | as above | 2.85 | 2.90 | 2.99 | dB/dB | transistors, extracted cores | A |
| Input S11, 2.4 to 2.5 GHz, greatest | pad estimate | | -16.1 | -11.7 | dB | transistors, extracted cores loading | A |
| Noise figure of LNA and balun, 2.4 to 2.5 GHz, greatest | LO at DC balance | 1.63 | 2.54 | 3.73 | dB | .noise, extracted cores loading | A |
| Whole-chain noise figure, I path, estimate | 2.4 to 2.5 GHz, greatest | 5.86 | 8.02 | 10.56 | dB | .noise, quads at LO balance, extracted cores, estimate | B |
| Balun-output CMRR, 2.2 to 2.7 GHz, least | LO at DC balance | 30.2 | 37.7 | | dB | transistors AC, extracted cores loading | A |
| Balun-output CMRR, ten mismatch samples at tt | as above | 34.7 | | | dB | transistors AC, extracted cores loading | A |
| IF differential offset, worse path, ten mismatch samples at tt | RF -40 dBm | -6.7 | | 9.5 | mV | transistors, extracted cores | A |
| IF differential offset, no mismatch | RF -40 dBm | 0.003 | 0.004 | 0.004 | mV | transistors, extracted cores | A |
| IF pole | single pole fitted at 100 MHz | 286 | 388 | 547 | MHz | transistors AC, extracted cores | A |
| Gain fall from 1 to 100 MHz IF, I path | RF -40 dBm at LO + IF, LO 2.43 GHz | 0.14 | 0.29 | 0.52 | dB | model | D |
| LNA mu, 0.1 to 10 GHz, least | | 1.062 | 1.079 | 1.102 | | transistors, LNA alone | A |
| Bias reference after a 100 us supply ramp | RF and LO off | 25.0 | 40.4 | 65.9 | uA | transistors, extracted cores | A |
| Largest MOSFET terminal voltage | operating point and LO swing | | 1.73 | 1.93 | V | transistors, extracted cores | A |
| Least Vds - Vdsat of a conducting MOSFET | operating point, start-up sense pair excepted | 0.11 | 0.39 | | V | transistors, extracted cores | A |

Runs:

- A: `signoff run signoff/venmix.toml` and `signoff run signoff/venmix_core.toml` on the tree of
  commit 692c0b8, 2026-12-25, the two runs that `make check` makes. Both ended SIGNOFF PASS, and
  `.ci/run` on a clean clone of commit 040f42b gave the same figures.
- B: `make plots` (`signoff sim` of s11, nf, cmrr and chain_noise at every corner), 2026-12-25, on
  the tree of commit 692c0b8.
- C: `make two-tone` (`signoff sim records/venmix.toml two_tone --corner tt`), 2026-12-25, on the
  tree of commit 692c0b8.
- D: `make if-sweep` (`signoff sim records/venmix.toml if_sweep` at every corner), 2026-12-25, on
  the tree of commit 692c0b8.
- E: `make image-tone` and `make lo-imbalance`, 2026-12-25, on the tree of commit 692c0b8.

The model is the real-number SystemVerilog model in model/, run in Icarus at a 5 ps step with the
parameters that the model bench fits from each block's own runs at the same corner. It carries the
I path. The mu row holds no core, because the stability bench takes the LNA alone as a two-port.

## Image rejection

Both paths are the same cells, so at the corners without mismatch the I/Q error comes from the
polyphase's loading and the buffers, and the rejection is 49 dB or more. Under mismatch the LO path
contributes little: a run of the LO bench over ten mismatch samples at tt, made on the schematic with
a scratch configuration during the design, gave 0.23 degrees of LO phase sigma. The larger part comes
from the cores: the common-gate and bleed currents of the two cores differ, and with them
the pole at each quad's sources, whose phase at 2.45 GHz goes straight into the IF. The worst of the
ten samples at tt has 0.26 dB and 2.3 degrees of I/Q error and 32.2 dB of rejection (run A). The note
"Quadrature mixer bleed, load and image rejection under mismatch" gives the sizing that set it.

| Case | Rejection (dB) | Run |
|---|---|---|
| Six corners, least (ss_hot) | 49.0 | A |
| Ten mismatch samples at tt, least (sample 5) | 32.2 | A |
| Image tone at 2.41 GHz applied directly at tt, against 54.31 dB estimated in the same run | 54.27 | E |
| LO pins driven 1 dB and 5 degrees out of balance, tt | 54.46 | E |

The direct reading includes the LNA and balun's 0.18 dB of gain slope between 2.41 and 2.45 GHz,
which the estimate does not see (the record "Image rejection read directly"). LO pin imbalance is
common mode at the polyphase and leaves the LO phase error at 0.07 degrees (the record "LO pins
driven out of balance").

## Supply current by block

Operating-point currents from the stress bench in run A, RF and LO off. The common-gate pairs'
current, bleeds included, is read from the balun secondaries that return it to ground. The bias
figure includes the mirror outputs into every block's replica. The rest is the shared common-gate
bias, whose replica and bleed reference the block figures leave out.

| Block | tt (mA) | Least (mA) | Greatest (mA) |
|---|---|---|---|
| LNA | 3.50 | 2.03 (ss_cold) | 5.14 (ss_hot_low) |
| Two mixer cores, common-gate pairs and bleeds | 1.80 | 0.99 (ss_cold) | 2.55 (ss_hot_low) |
| Two LO buffers | 2.09 | 1.27 (ss_cold) | 3.19 (ss_hot_low) |
| Two IF buffers | 2.79 | 1.69 (ss_cold) | 4.33 (ss_hot_low) |
| Bias and replicas | 0.38 | 0.24 (ss_cold) | 0.62 (ss_hot_low) |
| Shared common-gate bias | 0.09 | 0.05 (ss_cold) | 0.13 (ss_hot_low) |
| Total | 10.65 | 6.26 (ss_cold) | 15.96 (ss_hot_low) |

A constant-gm bias runs the most current at ss with low resistors and the least at ss_cold, so the
gm of every stage, and with it the gain, moves far less than the current does. The chain draws
10.72 mA at tt while converting.

## Linearity

The model's IIP3 stays within 0.24 dB of the transistor two-tone at every corner, at -30 dBm a tone.
That level lies in the cubic region at every corner, as the IM3 slope of 2.85 to 2.99 dB/dB between
-36 and -30 dBm a tone shows. The model bench fits each block's cubic term from short single-tone
runs of that block alone, with the LNA's taken on linear terminations equal to the common-gate input
and the mixer's referred to an ideal source behind the balun's output impedance, so that the pair's
distortion current that returns through the balun is counted once.

The IF followers leave saturation first at large inputs. Scaled linearly from the -40 dBm operating
point of chain_cg in run A (the least follower output less its sink's Vdsat, against half the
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

## Curves

Each picture names its source and run in its footnote.

| Curve | Picture |
|---|---|
| Conversion gain against IF frequency, 1 to 100 MHz, every corner (model, run D) | ![gain against IF](plots/if_gain.png) |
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
(run A). The shared common-gate bias, the coils and the other blocks are not drawn.

![mixer core layout](mixer_core_layout.png)

The balun is not drawn, and its area comes from the geometry that the balun script sizes. Each of
its two sections is a bifilar pair of met5 over met4 square spirals, 889 um on a side, so the two
take 1.58 mm2. The twelve MIMs add 1780 um2 and the four equaliser resistors 224 um2, so the balun
is 1.58 mm2, about 1.8 by 0.9 mm with the sections side by side (the design note "Marchand
balun"). The LNA's two on-chip coils are lumped models and have no area here.

## Using the model

The model's parameters are written by the model bench for the corner that signoff gives it, as
model_parameters.txt in its run folder. `python -m measure.model_run PARAMETERS` runs the gain and
the two-tone on a parameter file. The model carries the I path's gain, the balun's imbalance and each
block's cubic term. It has no Q path, no noise, and no LO harmonics other than those of its smooth
limiter, so it gives no image rejection.

## Not covered

- The image rejection assumes ideal combination of I and Q after VENMIX. An error of the receiver's
  own combination adds to VENMIX's I/Q error.
- The model has no Q path, so the image rejection across the IF band is not given.
- There is no power-down and no low-gain mode. VENMIX draws its supply current whenever VDD is up.
- The differential IF offset reaches 9.5 mV over the ten mismatch samples, and the project holds it
  to 20 mV. A DC-coupled stage after VENMIX must accept 20 mV of differential offset.
- The pad, ESD and routing at RFIN are an estimate, not a drawn pad.
- Only the mixer core is drawn. The LNA, balun, polyphase, buffers and biases are schematics with
  estimated wire loads.
