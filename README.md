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
whole lumped circuit before writing its netlist. See doc/balun.rst.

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

Every figure below is from the transistor-level schematic (kit devices, lumped coil models, estimated
pad and wire loads), from `signoff run signoff/venmix.toml` on 2026-12-25 on this tree. Worst is
the worst of six corners: tt, ss_hot, ss_cold and ff_cold of the specification, and ss_hot_low and
ff_cold_high of our own (doc/corners.rst). No figure yet comes from an extracted layout or from the
model.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| Conversion gain at typical (dB) | at least 14 | 25.4 | 25.4 | tt | met, schematic |
| Conversion gain (dB) | at least 14 | 25.4 | 22.7 | ss_cold | met on the schematic; the extracted core is not drawn yet |
| Supply power at typical (mW) | at most 25 | 17.5 | 17.5 | tt | met, schematic |
| Balun-output CMRR, 2.2 to 2.7 GHz (dB) | at least 20 | 37.3 | 29.3 | ss_hot | met, schematic |
| Balun-output CMRR, ten mismatch samples at tt (dB) | at least 20 | | 32.6 | sample 4 | met, schematic |
| Balun-output CMRR, stretch (dB) | at least 24 | 37.3 | 29.3 | ss_hot | met, schematic |
| Input S11, 2.4 to 2.5 GHz (dB) | at most -8 | -16.0 | -11.7 | ss_cold | met, schematic |
| Noise figure of LNA and balun (dB) | at most 4.5 | 2.24 | 3.41 | ss_hot | met, schematic (.noise) |
| LNA mu, 0.1 to 10 GHz | at least 1 | 1.053 | 1.043 | ff_cold_high | met, schematic |
| Bias reference after a 100 us ramp (uA) | at least 10 | 40.4 | 25.0 | ss_cold | met, schematic |
| Largest MOSFET terminal voltage (V), own row | at most 1.95 | 1.81 | 2.06 | ff_cold_high | missed at ff_cold and ff_cold_high, schematic: the LO swing, see the note on it |
| IIP3 (dBm) | at least -15 | | | | not built: the model is not written yet |
| IIP3, stretch (dBm) | at least -12 | | | | not built |
| Model gain against transistors (dB) | at most 1 | | | | not built |

The verdict of that run is SIGNOFF FAIL. The device voltage row, which covers the LO swing as well
as the operating point, is missed at both 1.98 V corners, and the model rows and parts in
signoff/pending are not built yet. The noise figure covers the source, gate coil, LNA, bias and
balun generators with the mixer core loading the balun, as ngspice's .noise gives them.

Currents at tt from the same chain_cg run, read from the coils that carry them:

| Current | mA |
|---|---|
| LNA | 3.50 |
| Common-gate pair, each side | 0.98 |
| Whole chain while converting | 9.74 (17.5 mW at 1.8 V) |

## Using it

The project needs ngspice 45, the SKY130A PDK under `$PDK_ROOT` (default /opt/pdk), Python 3 with
venv, GNU make and patch, and `signoff`, the project's sign-off tool. Only a run whose last line is
`SIGNOFF PASS` is signed off. Set up, then run the main job (the chain at tt):

```
make setup
make chain
```

The test command, which CI runs, is `make check`. It regenerates the balun netlists from the script
and fails if they differ from the committed ones, runs the Python tests, then runs `signoff run` on
every configuration in signoff/. `make crossings` runs every bench once at the crossings of the
specification's ranges, outside CI.

| Folder | Contents |
|---|---|
| netlist/ | One subcircuit a file. venmix_coil, venmix_xfmr and venmix_balun are generated by `python -m balun.design` and say so. The others are hand-written |
| benches/ | ngspice decks: chain_cg, cmrr, s11, nf, stability, startup, stress, and the shared fixtures (RF source, gate coil, pad estimate, LO source, IF load) |
| balun/ | The balun script |
| measure/ | Figures that the benches hand to Python: chain gain and power by DFT, noise figure from the generators, mu, device voltages |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | pytest tests, with tests/cases/ (inputs written here), tests/fixtures/ (figures typed in from the reference) and tests/faults/ (planted faults) |
| doc/ | Design notes, the design review and the corner results |

The Python packages are those of requirements.txt, all served as named.

## CI

`.ci/run` installs the Debian packages and the Python packages it uses into `.venv`, then calls
`make check`. It passes with an empty HOME.

One whole `.ci/run` on a clean clone took 48 s of wall time on 8 cores on 2026-12-25 (the tree of
commit 1e43140, before the stress bench was added), with `signoff run` at about 10 s of it. The
benches run side by side, and chain_cg, the longest, takes about 7 s of CPU a corner.
