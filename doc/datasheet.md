# VENMIX datasheet

VENMIX is a 2.45 GHz receive front end for a low-power radio SoC on SKY130. It takes the antenna
signal from a 50 ohm source through an off-chip gate coil, amplifies it in an inductively
degenerated cascode LNA, splits it into a balanced pair in a lumped Marchand balun, and converts it
to a 20 MHz differential IF in a double-balanced Gilbert mixer. A CML buffer squares the LO for the
switching quad, a source-follower pair drives the IF load, and a constant-gm beta multiplier with
start-up biases every block. The balun replaces the usual active single-to-differential stage, and
is sized by a scalable lumped transformer model (the design note "Marchand balun").

The circuits use nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po only. The coils are lumped
models with a Q of 8 outside the drawn core, and the mixer core is drawn and extracted.

## Block diagram

```
 50 ohm   Lg (off chip, Q 30)   pad       +------ LNA ------+        +-- balun --+       +------- mixer core -------+   +- IF buffer -+
 source --------/\/\/------------+--------| Cin  M1/M2      |--OUT---| 2 coupled |--RFP--| CG pair -> LO quad       |---| SF pair     |--> IFOUTP/N
                                 |        | Ls, Ld (Q 8)    |        | sections  |--RFN--|      -> mixer load (R,C) |   | 1k || 1pF   |
                               Cpad       +-----------------+        +-----------+       +------------^-------------+   +-------------+
                                                                                                  LOP/LON
 LOINP/LOINN (2.43 GHz, 50 ohm each side) ---> CML LO buffer -----------------------------------------+
 beta-multiplier bias with start-up ---> IB_LNA, IB_MIX, IB_LO, IB_IF
```

## Pins

| Pin | Direction | Function | DC level at tt |
|---|---|---|---|
| RFIN | input | RF input, to the off-chip gate coil. AC-coupled on chip by 6 pF of MIM | no DC path |
| LOINP, LOINN | input | Differential LO, 50 ohm each side. AC-coupled on chip by 0.5 pF | no DC path |
| IFOUTP, IFOUTN | output | Differential IF, source followers, DC-coupled | 0.63 V |
| VDD | supply | 1.8 V nominal | |
| VSS | ground | Ground and substrate | 0 V |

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
| IF load, differential | | 1 kohm in parallel with 1 pF | | |

The figures below assume the pad and routing estimate of 0.25 pF at RFIN (0.2 pF for a pad with
its ESD diodes and 0.05 pF of routing).

## Electrical characteristics

Min and max are the least and greatest over six corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C,
high resistors and capacitors), ss_cold (1.62 V, -40 C, high), ff_cold (1.98 V, -40 C, low), and
two corners of our own, ss_hot_low (1.62 V, 85 C, low) and ff_cold_high (1.98 V, -40 C, high).
Typ is tt. The source column says what was simulated. In every case the LNA, balun, LO buffer, IF
buffer and bias are schematics with estimated wire loads, and "extracted core" means the mixer core
is its extracted layout (capacitance only). The run column refers to the runs listed below the
table.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Conversion gain | RF 2.45 GHz at -40 dBm, LO 2.43 GHz | 19.50 | 22.42 | 23.72 | dB | transistors, extracted core | A |
| Conversion gain, ten mismatch samples at tt | as above | 21.45 | | 22.80 | dB | transistors, extracted core | A |
| Conversion gain, model | as above | 19.67 | 22.60 | 23.91 | dB | model | A |
| Model gain against transistors, magnitude | as above | | 0.18 | 0.28 | dB | model and transistors | A |
| Supply power while converting | as above | 9.24 | 17.57 | 23.53 | mW | transistors, extracted core | A |
| IIP3, model | tones 2.46 and 2.47 GHz at -30 dBm each, LO 2.44 GHz, worse side | -10.53 | -10.01 | -9.11 | dBm | model | A |
| IIP3, transistor two-tone | as above | -10.41 | -9.88 | -8.96 | dBm | transistors, extracted core | A |
| Model IIP3 against transistors, magnitude | as above | | 0.13 | 0.16 | dB | model and transistors | A |
| IM3 slope, -36 to -30 dBm a tone | as above | 2.85 | 2.86 | 2.89 | dB/dB | transistors, extracted core | A |
| Input S11, 2.4 to 2.5 GHz, greatest | pad estimate | | -16.1 | -11.7 | dB | transistors, extracted core loading | A |
| Noise figure of LNA and balun, 2.4 to 2.5 GHz, greatest | LO at DC balance | 1.63 | 2.54 | 3.73 | dB | .noise, extracted core loading | A |
| Whole-chain noise figure, estimate | 2.4 to 2.5 GHz, greatest | 4.30 | 5.92 | 8.00 | dB | .noise, quad at LO balance, extracted core, estimate | B |
| Balun-output CMRR, 2.2 to 2.7 GHz, least | LO at DC balance | 30.14 | 37.51 | | dB | transistors AC, extracted core loading | A |
| Balun-output CMRR, ten mismatch samples at tt | as above | 28.52 | | | dB | transistors AC, extracted core loading | A |
| IF differential offset, ten mismatch samples at tt | RF -40 dBm | -5.7 | | 7.0 | mV | transistors, extracted core | A |
| IF output common mode | RF -40 dBm | 0.37 | 0.63 | 0.85 | V | transistors, extracted core | A |
| IF pole | single pole fitted at 100 MHz | 248 | 331 | 465 | MHz | transistors AC, extracted core | A |
| Gain fall from 1 to 100 MHz IF | RF -40 dBm at LO + IF, LO 2.43 GHz | 0.20 | 0.39 | 0.68 | dB | model | D |
| LNA mu, 0.1 to 10 GHz, least | | 1.062 | 1.079 | 1.102 | | transistors, LNA alone | A |
| Bias reference after a 100 us supply ramp | RF and LO off | 25.0 | 40.4 | 65.9 | uA | transistors, extracted core | A |
| Largest MOSFET terminal voltage | operating point and LO swing | | 1.72 | 1.92 | V | transistors, extracted core | A |
| Least Vds - Vdsat of a conducting MOSFET | operating point, start-up sense pair excepted | 0.08 | 0.46 | | V | transistors, extracted core | A |

Runs:

- A: `.ci/run` on a clean clone of commit b237d80, 2026-12-25, which runs `signoff run
  signoff/venmix.toml` and `signoff run signoff/venmix_core.toml` (`make signoff`). Both ended
  SIGNOFF PASS.
- B: `make plots` (`signoff sim` of s11, nf, cmrr and chain_noise at every corner), 2026-12-25, on
  the tree of commit b237d80.
- C: `make two-tone` (`signoff sim records/venmix.toml two_tone --corner tt`), 2026-12-25, on the
  tree of commit b237d80.
- D: `make if-sweep` (`signoff sim records/venmix.toml if_sweep` at every corner), 2026-12-25, on
  the tree of commit b237d80.

The model is the real-number SystemVerilog model in model/, run in Icarus at a 5 ps step with the
parameters that the model bench fits at the same corner. The mu row holds no core, because the
stability bench takes the LNA alone as a two-port.

## Supply current by block

Operating-point currents from the stress bench in run A, RF and LO off. The common-gate pair's
current, bleed included, is read from the balun secondaries that return it to ground. The bias
figure includes the mirror outputs into every block's replica. The rest is the core's bleed
reference, which the extracted netlist does not name.

| Block | tt (mA) | Least (mA) | Greatest (mA) |
|---|---|---|---|
| LNA | 3.50 | 2.03 (ss_cold) | 5.14 (ss_hot_low) |
| Mixer core, common-gate pair and bleed | 1.83 | 1.01 (ss_cold) | 2.59 (ss_hot_low) |
| LO buffer | 1.54 | 0.93 (ss_cold) | 2.31 (ss_hot_low) |
| IF buffer | 2.41 | 1.45 (ss_cold) | 3.76 (ss_hot_low) |
| Bias and replicas | 0.28 | 0.17 (ss_cold) | 0.46 (ss_hot_low) |
| Bleed reference in the core | 0.10 | 0.05 (ss_cold) | 0.15 (ss_hot_low) |
| Total | 9.66 | 5.65 (ss_cold) | 14.41 (ss_hot_low) |

A constant-gm bias runs the most current at ss with low resistors and the least at ss_cold, so the
gm of every stage, and with it the gain, moves far less than the current does. The chain draws
9.76 mA at tt while converting.

## Linearity

The model's IIP3 stays within 0.16 dB of the transistor two-tone at every corner, at -30 dBm a tone.
That level lies in the cubic region at every corner, as the IM3 slope of 2.85 to 2.89 dB/dB between
-36 and -30 dBm a tone shows. The model bench fits each block's cubic term from short single-tone
runs, with the LNA's taken on linear terminations equal to the common-gate input resistance, so that
the pair's distortion current that returns through the balun is counted once. Referred to the input
through the gains of the stages before it, the mixer carries 84% of the chain's cubic term at tt, the
LNA 10% and the IF buffer 6%.

The IF followers leave saturation first at large inputs. Scaled linearly from the -40 dBm operating
point of chain_cg in run A (the follower output less its sink's Vdsat, against half the differential IF swing), a single
tone takes one follower out of saturation near the input levels below. Two equal tones reach the
same peak 6 dB lower a tone. Compression ahead of the followers raises the real levels a little, so
these are estimates.

| Corner | Sink margin (V) | Single tone (dBm) | Two tones, a tone (dBm) |
|---|---|---|---|
| tt | 0.51 | -12.3 | -18.3 |
| ss_hot | 0.32 | -14.3 | -20.3 |
| ss_cold | 0.42 | -11.1 | -17.1 |
| ff_cold | 0.70 | -10.9 | -16.9 |
| ss_hot_low | 0.19 | -20.3 | -26.3 |
| ff_cold_high | 0.77 | -9.1 | -15.1 |

The transistor two-tone at tt from -40 to -20 dBm a tone, with the model's curve beside it, is in
the record "Two-tone input sweep at tt" (run C).

## Noise

The noise figure row covers the LNA and balun with the mixer core loading the balun, from .noise.
ngspice has no periodic noise analysis, so the whole chain's figure is an estimate from .noise with
the switching quad held at its LO balance point. It counts the common-gate pair and bleed at the
quad's sources and the mixer load and IF buffer at the IF, and leaves out image-band folding, noise
converted by the LO harmonics, switch noise while the quad commutates, and converted flicker noise
(the note "Whole-chain noise figure estimate").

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

The mixer core is drawn by layout/venmix_mixer_core.py: the switching quad common-centroid in six
`a d c b b c d a` groups with dummies at the row ends, the common-gate pair interdigitated with its
replica at the centre, and the bleed pair with its diode in one n-well. It measures 36.9 by 56.1 um
(2072.5 um2), has no DRC error in the kit's KLayout deck or in Magic's full rules, and matches its
netlist in LVS (run A). The coils and the other blocks are not drawn.

![mixer core layout](mixer_core_layout.png)

The balun is not drawn, and its area comes from the geometry that the balun script sizes. Each of
its two sections is a bifilar pair of met5 over met4 square spirals, 889 um on a side, so the two
take 1.58 mm2. The twelve MIMs add 1780 um2 and the four equaliser resistors 224 um2, so the balun
is 1.58 mm2, about 1.8 by 0.9 mm with the sections side by side (the design note "Marchand
balun"). The LNA's two on-chip coils are lumped models and have no area here.

## Using the model

The model's parameters are written by the model bench for the corner that signoff gives it, as
model_parameters.txt in its run folder. `python -m measure.model_run PARAMETERS` runs the gain and
the two-tone on a parameter file. The model carries gain, balun imbalance and each block's cubic
term. It has no noise, no LO harmonics other than those of its smooth limiter, and no image
rejection.

## Not covered

- No image rejection. The image at 2.41 GHz is converted with the wanted signal. A quadrature LO path
  is later work.
- The differential IF offset reaches 7.2 mV over the ten mismatch samples, and the project holds it
  to 20 mV. A DC-coupled stage after VENMIX must accept 20 mV of differential offset.
- The pad, ESD and routing at RFIN are an estimate, not a drawn pad.
- Only the mixer core is drawn. The LNA, balun, buffers and bias are schematics with estimated wire
  loads.
