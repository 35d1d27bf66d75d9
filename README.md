# VENMIX

VENMIX is a 2.45 GHz receive front end for a low-power radio SoC on SKY130. An inductively degenerated
cascode LNA drives a lumped Marchand balun, whose balanced outputs feed the common-gate inputs of a
double-balanced Gilbert mixer. A CML buffer squares the 2.43 GHz LO for the switching quad, and a
source-follower pair drives the 20 MHz IF into 1 kohm differential in parallel with 1 pF. A
constant-gm beta multiplier with start-up biases every block.

The passive balun replaces the usual active single-to-differential stage. Its two coupled-coil
sections are sized by a Python script from the scalable transformer model of "Optimum Design of
Transformer-Type Marchand Balun Using Scalable Integrated Passive Device Technology" (Sections III
and IV): Greenhouse self-inductance, GMD mutual inductance and parallel-plate capacitances give the
mode impedances and Qs, and the script predicts the balun's S-parameters, loss and CMRR from the
whole lumped circuit before writing its netlist. Each section is a bifilar pair of square spirals,
889 um on a side, whose secondary is the primary turned 180 degrees, so the two windings are alike by
construction, and the script carries each winding's own values into the netlist. The balun takes
1.58 mm2 from its geometry. See doc/balun.rst.

```
 50 ohm   Lg (off chip, Q 30)   pad       +------ LNA ------+        +-- balun --+       +------- mixer core -------+   +- IF buffer -+
 source --------/\/\/------------+--------| Cin  M1/M2      |--OUT---| 2 coupled |--RFP--| CG pair -> LO quad       |---| SF pair     |--> IFOUTP/N
                                 |        | Ls, Ld (Q 8)    |        | sections  |--RFN--|      -> mixer load (R,C) |   | 1k || 1pF   |
                               Cpad       +-----------------+        +-----------+       +------------^-------------+   +-------------+
                                                                                                  LOP/LON
 LOINP/LOINN (2.43 GHz, 50 ohm each side) ---> CML LO buffer -----------------------------------------+
 beta-multiplier bias with start-up ---> IB_LNA, IB_MIX, IB_LO, IB_IF
```

## Results

The datasheet is doc/datasheet.md. Every figure below is from `.ci/run` on a clean clone of commit
b237d80 on 2026-12-25 (`signoff run signoff/venmix.toml` and `signoff run signoff/venmix_core.toml`
inside `make check`), on transistors with kit devices, lumped coil models and estimated pad and wire
loads. The mixer core is drawn (doc/mixer_core_layout.rst) and extracted with capacitance only, and
every bench that holds it (all but stability) simulates that extraction. The other blocks are
schematics. The IIP3 rows judge the real-number SystemVerilog model in model/, whose parameters the
model bench fits from transistor runs at the same corner. Worst is the worst of six corners: tt,
ss_hot, ss_cold and ff_cold of the specification, and ss_hot_low and ff_cold_high of our own
(doc/corners.rst).

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| Conversion gain at typical (dB) | at least 14 | 22.4 | 22.4 | tt | met, extracted core |
| Conversion gain (dB) | at least 14 | 22.4 | 19.5 | ss_cold | met, extracted core |
| Conversion gain, venmix_core (dB) | at least 14 | 22.4 | 19.5 | ss_cold | met, extracted core |
| Conversion gain, ten mismatch samples at tt (dB), own row | at least 14 | | 21.5 | sample 1 | met, extracted core |
| IF differential DC offset, ten mismatch samples at tt (mV), own row | within 20 either way | | 7.0 | sample 10 | met, extracted core |
| Supply power at typical (mW) | at most 25 | 17.6 | 17.6 | tt | met, extracted core |
| Balun-output CMRR, 2.2 to 2.7 GHz (dB) | at least 20 | 37.5 | 30.1 | ss_hot | met, extracted core loading |
| Balun-output CMRR, ten mismatch samples at tt (dB) | at least 20 | | 28.5 | sample 10 | met, extracted core loading |
| Balun-output CMRR, stretch (dB) | at least 24 | 37.5 | 30.1 | ss_hot | met, extracted core loading |
| Input S11, 2.4 to 2.5 GHz (dB) | at most -8 | -16.1 | -11.7 | ss_cold | met, schematic LNA with the pad estimate |
| Noise figure of LNA and balun (dB) | at most 4.5 | 2.54 | 3.73 | ss_hot | met, .noise on the schematic LNA and balun, extracted core loading |
| IIP3, tones 2.46 and 2.47 GHz at -30 dBm each, LO 2.44 GHz (dBm) | at least -15 | -10.0 | -10.5 | ff_cold_high | met, model |
| IIP3, stretch (dBm) | at least -12 | -10.0 | -10.5 | ff_cold_high | met, model |
| Model gain against transistors (dB) | at most 1 | 0.18 | 0.28 | ss_hot_low | met, model and extracted core |
| Model IIP3 against the transistor two-tone (dB), own row | at most 1.5 | 0.13 | 0.16 | ss_hot_low | met, model and extracted core |
| Transistor IM3 slope, -36 to -30 dBm a tone (dB/dB), own row | 2.5 to 3.5 | 2.86 | 2.85 | ff_cold_high | met, extracted core |
| LNA mu, 0.1 to 10 GHz | at least 1 | 1.079 | 1.062 | ff_cold_high | met, schematic |
| Bias reference after a 100 us ramp (uA) | at least 10 | 40.4 | 25.0 | ss_cold | met, extracted core loading |
| Largest MOSFET terminal voltage, operating point and LO swing (V), own row | at most 1.95 | 1.72 | 1.92 | ff_cold_high | met, extracted core |
| Least Vds - Vdsat of every conducting MOSFET at the operating point (V), own row | at least 0.05 | 0.46 | 0.08 | ss_hot_low | met, extracted core |

Both configurations end SIGNOFF PASS. The core's has zero DRC errors in the kit's KLayout deck and
in Magic's full rules, an LVS match of 17 devices and 9 ports, 2072 um2 and 237 fF of wiring. The
planted faults are caught: the balun secondary grounded at its wrong end by balun_cmrr, the
shorted LNA degeneration by iip3 through the model, and the swapped quad connection by lvs. The
noise figure covers the source, gate coil, LNA, bias and balun generators with the mixer core
loading the balun, as ngspice's .noise gives them. The whole chain's noise figure is only an
estimate (doc/datasheet.md), because ngspice has no periodic noise analysis.

The LNA's load tank carries a 360 ohm shunt that gives 2 dB of surplus gain back as IIP3, which
meets the stretch row at every corner (the note "IIP3 stretch row missed by the first model run").
Every conducting MOSFET but the start-up sense pair stays in saturation at every corner. The least
margin is the LO buffer's tail at ss_hot_low, 82 mV (the note "LO buffer tail out of saturation at
1.62 V").

## Using it

The project needs ngspice 45, the SKY130A PDK under `$PDK_ROOT` (default /opt/pdk), Python 3 with
venv, GNU make and patch, a Python with KLayout's klayout module (`$PYTHON_EXE`, default
/opt/eda/bin/python3) for the core layout, Magic and Netgen, Icarus Verilog (iverilog and vvp) for
the model, and `signoff`, the project's sign-off tool. Only a run whose last line is
`SIGNOFF PASS` is signed off. Set up, then run the main job (the chain at tt, after `make chain`
has drawn the mixer core that the chain holds):

```
make setup
make chain
```

The test command, which CI runs, is `make check`. It regenerates the balun netlists from the script
and fails if they differ from the committed ones, runs the Python tests, draws the mixer core into
build/gds/ (`make layout`), runs `signoff run` on every configuration in signoff/, and then prints
signoff/pending, the list of what is still open. `make crossings` runs every bench once at the crossings of the
specification's ranges, outside CI.

`make plots` runs the s11, nf, cmrr and chain_noise benches at every corner,
then draws the datasheet curves into doc/plots/ with doc/plots.py. The chain_noise bench gives
the whole chain's noise figure as an estimate from .noise (doc/notes/chain_noise_estimate.rst),
and no row reads it. The IF-band and two-tone pictures are drawn from the model's records in
doc/records/, and are skipped with a message while those records are missing.

`make two-tone` and `make if-sweep` write those records, outside CI, from the benches of
records/venmix.toml. The first runs the transistor two-tone sweep at tt with the extracted core beside
the model's own sweep, and the second the model's gain against IF at every corner. A level or point
that fails stands in its record with the reason, and the target then exits non-zero.

| Folder | Contents |
|---|---|
| netlist/ | One subcircuit a file. venmix_coil, venmix_xfmr and venmix_balun are generated by `python -m balun.design` and say so. The others are hand-written |
| benches/ | ngspice decks: chain_cg, cmrr, s11, nf, chain_noise, stability, startup, stress, balun_sp (the balun's own S-parameters), the model bench's own decks in benches/model/, and the shared fixtures (RF source, two-tone source, gate coil, pad estimate, LO source, IF load) |
| balun/ | The balun script |
| layout/ | The klayout.db script that draws the mixer core, and the script that renders its picture |
| model/ | The real-number SystemVerilog model, one module a block, and its testbench (doc/model.rst) |
| measure/ | Figures that the benches hand to Python: chain gain and power by DFT, noise figure from the generators, the whole-chain noise estimate, mu, device voltages and saturation margins, the model bench and its fits, the IIP3 extractor, the Icarus driver and the model records |
| records/ | venmix-records, which adds the benches of the model records to venmix |
| signoff/ | The models configuration venmix, the drawn core's analog configuration venmix_core, the locked limits and the pending list |
| tests/ | pytest tests, with tests/cases/ (inputs written here), tests/fixtures/ (figures typed in from the reference) and tests/faults/ (planted faults) |
| doc/ | The datasheet, design notes, the design review, the corner results, the model, the datasheet plot script with its pictures, and the model records in doc/records/ |

The Python packages are those of requirements.txt, all served as named.

## CI

`.ci/run` installs the Debian packages and the Python packages it uses into `.venv`, then calls
`make check`. It then clones the tree into a fresh folder and runs the two commands above there, as
a new user would. It passes with an empty HOME.

One whole `.ci/run` on a clean clone of commit b237d80 took 669 s of wall time, with 46 min 1 s of
CPU, on 8 cores on 2026-12-25, with an empty HOME and a read-only copy of shared/ beside it. pytest
took 39 s (209 passed), the spec checks of venmix 170 s and its two planted faults 298 s, and
venmix_core's spec checks 75 s. The benches run side by side, and the model bench, at about 2.3 CPU
minutes a corner, is the longest of them. Both configurations ended SIGNOFF PASS, and the results
table quotes that run.
