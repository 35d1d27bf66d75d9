# VENMIX

VENMIX is a 2.45 GHz quadrature receive front end for a low-power radio SoC on SKY130. An
inductively degenerated cascode LNA drives a lumped Marchand balun, whose balanced outputs feed the
common-gate inputs of two double-balanced Gilbert mixer cores, I and Q. A two-stage RC-CR polyphase
splits the 2.43 GHz LO into quadrature, and a CML buffer for each path squares it for that path's
switching quad. Each path has its own load and source-follower pair, which drives its 20 MHz IF into
1 kohm differential in parallel with 1 pF. A constant-gm beta multiplier with start-up biases every
block, and one shared replica biases both common-gate pairs. With a 20 MHz IF the image at 2.41 GHz
is another channel of the band, and the receiver after VENMIX rejects it by combining I and Q.

A small control block, venmix_ctrl, in the kit's sky130_fd_sc_hd cells at VDD, sequences a
power-down mode and a low-gain mode from EN, GAIN_LOW and the SoC's 32 MHz clock. In power-down every
bias current stops and the start-up's pull-up string is opened, and in low gain a steering cascode
beside the LNA's cascode sends most of the signal current to the LNA's supply.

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

## Pins and modes

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input through the off-chip gate coil, AC-coupled on chip |
| LOINP, LOINN | input | Differential 2.43 GHz LO, 50 ohm a side, AC-coupled |
| IFOUTIP, IFOUTIN, IFOUTQP, IFOUTQN | output | Differential IF of the I and Q paths, source followers |
| EN | input | Receiver enable, active high. Low powers down at once, with no clock |
| GAIN_LOW | input | Gain request, high for low gain, taken while READY is low or as a request between packets |
| CLK | input | SoC reference clock, 32 MHz. May stop while EN is low |
| RST_N | input | Reset, active low |
| READY | output | The chain has settled at the selected gain |
| VDD, VSS | supply | 1.8 V nominal, and ground |

| Mode | EN | GAIN_LOW | READY | Supply at tt | Conversion gain at tt | IIP3 at tt (model) |
|---|---|---|---|---|---|---|
| Power-down | low | any | low | 0.088 uA | | |
| Waking | high | any | low for 1.06 us | rising | | |
| High gain | high | low | high | 10.70 mA | 20.17 dB | -10.37 dBm |
| Low gain | high | high | high | 10.51 mA | 2.75 dB | -0.78 dBm |

The mode figures are from the sign-off run that the section "Results" names, the supply read from
the chain transient (chain_low) and the power bench. The datasheet's pin table gives each pin's
level in power-down, and its mode table the noise figure and input match in each mode.

## Results

The datasheet is doc/datasheet.md. Every figure below is from the `signoff run` of every
configuration in signoff/ that `make check` makes, in `.ci/run` on a clean clone of commit 7595d23
on 2026-12-26, on transistors with kit devices, lumped coil models and estimated pad and wire loads.
The mixer core (placed twice), the LO polyphase and the LO buffer (placed twice) are drawn
("Mixer core layout", "LO polyphase layout" and "LO buffer layout" in doc/), extracted with capacitance
only, and every bench that holds them (all but stability) simulates that extraction. The other blocks
are schematics, and the nets between blocks carry estimated wire loads. Every gain row judges the
worse of the I and Q paths. Conversion gain is the IF differential amplitude over the available
source voltage, half the open-circuit voltage of the 50 ohm source. The IIP3 rows judge the
real-number SystemVerilog model in model/, whose parameters the model bench fits from transistor
runs of each block at the same corner, in both paths and both gains. Worst is the worst of six corners: tt, ss_hot, ss_cold and ff_cold of the
specification, and ss_hot_low and ff_cold_high of our own ("Corners and headroom" in doc/). Rows marked own are the
project's, not the specification's.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| Conversion gain at typical, worse path (dB) | at least 14 | 20.17 | 20.17 | tt | met, drawn blocks extracted |
| Conversion gain, worse path (dB) | at least 14 | 20.17 | 16.87 | ss_cold | met, drawn blocks extracted |
| Conversion gain, venmix_core alone extracted (dB) | at least 14 | 20.57 | 17.25 | ss_cold | met |
| Conversion gain, venmix_lopoly alone extracted (dB) | at least 14 | 21.10 | 18.21 | ss_cold | met |
| Conversion gain, venmix_lobuf alone extracted (dB) | at least 14 | 21.05 | 18.12 | ss_cold | met |
| Conversion gain, ten mismatch samples at tt (dB), own | at least 14 | | 19.46 | sample 2 | met, drawn blocks extracted |
| IF differential DC offset, ten mismatch samples at tt (mV), own | within 20 either way | | 15.7 | sample 7 | met, drawn blocks extracted |
| Image rejection, ideal IF combination (dB), own | at least 35 | 53.3 | 43.3 | ss_hot | met, drawn blocks extracted |
| Image rejection, ten mismatch samples at tt (dB), own | at least 30 | | 31.12 | sample 9 | met, drawn blocks extracted, 33 dB aim missed |
| Model image rejection against transistors (dB), own | at most 2 | 0.11 | 0.30 | ss_cold | met, model and drawn blocks extracted |
| I/Q LO phase error at the quad gates (deg), own | within 1.5 either way | 0.07 | -0.11 | ss_cold | met, drawn blocks extracted |
| Supply power at typical (mW) | at most 25 | 19.25 | 19.25 | tt | met, drawn blocks extracted |
| Balun-output CMRR, 2.2 to 2.7 GHz (dB) | at least 20 | 37.7 | 30.2 | ss_cold | met, extracted cores loading |
| Balun-output CMRR, ten mismatch samples at tt (dB) | at least 20 | | 31.3 | sample 1 | met, extracted cores loading |
| Balun-output CMRR, stretch (dB) | at least 24 | 37.7 | 30.2 | ss_cold | met, extracted cores loading |
| Input S11, 2.4 to 2.5 GHz (dB) | at most -8 | -15.8 | -11.6 | ss_cold | met, schematic LNA with the pad estimate |
| Noise figure of LNA and balun (dB) | at most 4.5 | 2.49 | 3.68 | ss_hot | met, .noise on the schematic LNA and balun, extracted cores loading |
| IIP3, tones 2.46 and 2.47 GHz at -30 dBm each, LO 2.44 GHz (dBm) | at least -15 | -10.37 | -11.44 | ff_cold_high | met, model |
| IIP3, stretch (dBm) | at least -12 | -10.37 | -11.44 | ff_cold_high | met, model |
| Model gain against transistors, worse path (dB) | at most 1 | 0.03 | 0.07 | ss_hot_low | met, model and drawn blocks extracted |
| Model IIP3 against the transistor two-tone (dB), own | at most 1.5 | 0.08 | 0.17 | ss_hot_low | met, model and drawn blocks extracted |
| Transistor IM3 slope, -36 to -30 dBm a tone (dB/dB), own | 2.5 to 3.5 | 2.94 | 2.90 to 3.00 | ff_cold_high, ff_cold | met, drawn blocks extracted |
| LNA mu, 0.1 to 10 GHz | at least 1 | 1.076 | 1.060 | ff_cold_high | met, schematic |
| Bias reference after a 100 us ramp (uA) | at least 10 | 40.4 | 25.0 | ss_cold | met, drawn blocks extracted |
| Largest MOSFET terminal voltage, operating point and LO swing, both gains (V), own | at most 1.95 | 1.73 | 1.93 | ff_cold_high | met, drawn blocks extracted |
| Least Vds - Vdsat of every conducting MOSFET at the operating point, both gains (V), own | at least 0.05 | 0.39 | 0.11 | ss_hot_low | met, drawn blocks extracted |
| Gain step, high to low gain, lesser and greater path (dB), own | 15 to 20 | 17.42 | 16.89 | ff_cold_high | met, drawn blocks extracted |
| Input S11 in low gain (dB), own | at most -8 | -15.1 | -10.9 | ss_cold | met, schematic LNA with the pad estimate |
| IIP3 in low gain, -20 dBm a tone (dBm), own | at least -5 | -0.78 | -1.41 | ss_cold | met, model |
| Model gain against transistors in low gain (dB), own | at most 1 | 0.03 | 0.07 | ss_hot_low | met, model and drawn blocks extracted |
| Supply current in power-down, control block included (uA), own | at most 1 at tt | 0.088 | | tt | met, drawn blocks extracted and synthesised logic |
| Supply current in power-down at ff, 1.98 V, 85 C (uA), own | at most 10 | | 0.69 | ff_cold at 85 C | met, drawn blocks extracted and synthesised logic |
| Wake-up after 1 ms of power-down, bias reference and IF common modes within 5 percent (us), own | at most 2 | 0.58 | 0.74 | ss_hot | met, drawn blocks extracted, venmix_ctrl co-simulated |
| Bias reference after the wake-up (uA), own | at least 10 | 40.4 | 25.0 | ss_cold | met, drawn blocks extracted |
| READY after the wake-up has settled (us of margin), own | at least 0 | 0.48 | 0.32 | ss_hot | met, venmix_ctrl co-simulated |
| READY after the IF has settled at a new gain (us of margin), own | at least 0 | 0.32 | 0.19 | ss_cold | met, venmix_ctrl co-simulated |
| Largest MOSFET terminal voltage in power-down, LO running (V), own | at most 1.95 | 1.80 | 1.981 | ff_cold_high | open, pending with three recorded attempts |
| Control logic testbench failures, own | 0 | 0 | | | met, Icarus |
| Control logic setup and hold slack, slow and fast Liberty, 5 percent derate (ns), own | at least 0 | | 0.56 and 0.16 | | met, OpenROAD flow on sky130hd |
| Control logic DRC and antenna violations, own | 0 | 0 and 0 | | | met |

venmix ends SIGNOFF OPEN, because one own row is open and pending: in power-down at 1.98 V no
current flows, so every NMOS gate that a resistor ties to VDD holds the whole supply to its body,
30 mV over the 1.95 V rating, and the LO, which may keep running in power-down, adds 0.5 mV on the
quad gates (the note "Device voltage in power-down", with its three attempts). venmix_core,
venmix_lopoly and venmix_lobuf end SIGNOFF PASS, each with zero DRC errors in the kit's KLayout deck
and in Magic's full rules and an LVS match: the core 8 devices and 10 ports, 399 um2 and 94 fF of
wiring, the polyphase 36 devices and 7 ports, 11628 um2 and 644 fF, the LO buffer 18 devices and 8
ports, 5741 um2 and 401 fF. The planted faults are caught: the balun secondary grounded at its wrong
end by balun_cmrr, the shorted LNA degeneration by input_s11 (-1.3 dB against -8 dB), a second-stage
polyphase capacitor drawn 9.5 um wide in the netlist and the layout alike by lo_phase, READY raised
one count early by the control logic's testbench, the RF and gain settling counts cut to 8 and 4 by
ready_after_wake and ready_after_gain_change, and a swapped connection in each drawn block (quad,
polyphase phases, LO pair drain) by lvs. The noise figure covers the source, gate coil, LNA, bias
and balun generators with both cores loading the balun, as ngspice's .noise gives them. The whole
chain's noise figure is only an estimate (the datasheet's section "Noise"), because ngspice has no periodic noise
analysis.

The image rejection rows assume ideal combination of I and Q after VENMIX, as the field states it
for a quadrature downconverter. The model's Q path takes the LO phase error from its own LO run and
each core's conversion phase from the mixer's block run, never from the chain run that it is judged
against. Under mismatch the common-gate pairs of the two cores set almost all of the I/Q gain error
and half of the phase variance, and the LO buffers the other half (the note "I/Q error under
mismatch"). The worst of CI's ten samples keeps 1.12 dB over the 30 dB row, short of the 33 dB that
we aimed at. A longer common-gate pair gave 38.7 dB at worst but took the bleed reference or the
pair out of saturation at ss_hot_low at every length that helps, so after three recorded attempts
the core is unchanged. Thirty samples outside CI (`make irr-mismatch`, the record "Image rejection
under mismatch outside CI") give 1.34 degrees and 0.13 dB of I/Q spread, one sigma, 30.68 dB at
worst, and an estimated 1.8 percent of parts under 30 dB.

The device voltage and saturation rows cover the analog devices, in high gain, in low gain and in
power-down with the LO running. The control block's sky130_fd_sc_hd cells run from VDD and are left
out: the kit characterises them at 1.60, 1.80 and 1.95 V, and no Liberty exists at 1.98 V. Every
conducting MOSFET but the start-up sense pair, the switch at the top of its string and the LO
buffers' supply headers stays in saturation at every corner. The least margin is a bleed reference
unit of the shared common-gate bias at ss_hot_low, 108 mV.

## Using it

The project needs ngspice 45, the SKY130A PDK under `$PDK_ROOT` (default /opt/pdk), Python 3 with
venv, GNU make and patch, a Python with KLayout's klayout module (`$PYTHON_EXE`, default
/opt/eda/bin/python3) for the drawn blocks, Magic and Netgen, Icarus Verilog (iverilog and vvp) for
the model, the control logic's testbench and its co-simulation in ngspice (d_cosim), Yosys and
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) for the control
logic, and `signoff`, the project's sign-off tool. Only a run whose last line is
`SIGNOFF PASS` is signed off. Set up, then run the main job (the chain at tt, both paths, after
`make chain` has drawn the mixer core, the LO polyphase and the LO buffer that the chain holds):

```
make setup
make chain
```

The test command, which CI runs, is `make check`. It regenerates the balun netlists from the script
and fails if they differ from the committed ones, runs the Python tests, draws the mixer core, the
LO polyphase and the LO buffer into build/gds/ (`make layout`), runs `signoff run` on every configuration in signoff/, and then prints
signoff/pending, the list of what is still open. `make crossings` runs every bench once at the crossings of the
specification's ranges, outside CI and without mismatch samples.

`make plots` runs the s11, nf, cmrr and chain_noise benches at every corner,
then draws the datasheet curves into doc/plots/ with doc/plots.py. The chain_noise bench gives
the whole chain's noise figure as an estimate from .noise (doc/notes/chain_noise_estimate.rst),
and no row reads it. The IF-band and two-tone pictures are drawn from the model's records in
doc/records/, and are skipped with a message while those records are missing.

`make two-tone` and `make if-sweep` write those records, outside CI, from the benches of
records/venmix.toml. The first runs the transistor two-tone sweep at tt with the extracted core beside
the model's own sweep, and the second the model's gain against IF at every corner. A level or point
that fails stands in its record with the reason, and the target then exits non-zero.
`make two-tone-low-gain` runs the transistor two-tone in low gain at tt, with the LNA's own gain and
cubic term in both modes. The if-sweep record also holds the model's image rejection against IF.

`make image-tone` applies the image at 2.41 GHz and reads the rejection directly at tt, against the
chain's estimate, and `make lo-imbalance` runs the LO and chain benches at tt with the LO pins driven
1 dB and 5 degrees out of balance. Their figures are written up by hand in doc/records/.
`make irr-mismatch` runs chain_cg over 30 mismatch samples at tt, on seeds apart from CI's ten, and
writes doc/records/irr_mismatch.md with the mean and spread of the I/Q gain and phase errors, the
worst sample and the estimated fraction of parts under the 30 dB row.
`make gain-switch` runs the gain select's settling at every corner, which sets the control logic's
GAIN_CYCLES, and `make geometric-q` reruns chain_cg, nf and cmrr at every corner with every coil at
its geometry's own loss beside the same benches at Q 8, into doc/records/geometric_q.csv.

The control logic, venmix_ctrl, is described in doc/ctrl.rst. `make ctrl-bench` runs its Icarus
testbench and `make ctrl-flow` its OpenROAD flow on sky130hd through 6_finish, both as command
benches of signoff/venmix.toml. `make ctrl-leakage` prints its leakage at tt and at ff, 100 C, and
`make ctrl-diagram` draws its timing diagram into doc/plots/.

| Folder | Contents |
|---|---|
| netlist/ | One subcircuit a file. venmix_coil, venmix_xfmr and venmix_balun are generated by `python -m balun.design` and say so. The others are hand-written |
| benches/ | ngspice decks: chain_cg (both paths), chain_low (the chain in high and then in low gain), lo (the quadrature LO at the quad gates), cmrr, s11 and nf (each in both gain modes), chain_noise, stability, startup, stress, power (power-down and wake-up with venmix_ctrl co-simulated in Icarus through benches/power_ctrl.sv), gain_switch (a record), balun_sp (the balun's own S-parameters), image_tone (a record), the model bench's own decks in benches/model/, and the shared fixtures (RF source, two-tone source, gate coil, pad estimate, LO sources, IF load, enables). benches/logic/ holds the control logic's testbench |
| balun/ | The balun script |
| rtl/ | venmix_ctrl, the control logic |
| flow/ | The control logic's OpenROAD flow configuration and constraints |
| layout/ | The klayout.db scripts that draw the mixer core and the LO buffer (each placed twice, for I and Q) and the LO polyphase, the device primitives that they share (primitives.py: a finger row with its gate pads, a tap strip, a resistor, a MIM plate, contacts and vias), and the script that renders their pictures |
| model/ | The real-number SystemVerilog model, one module a block, and its testbench (doc/model.rst) |
| measure/ | Figures that the benches hand to Python: chain gain, power and image rejection by DFT, the low-gain step, the LO phase and swing, the direct image reading, noise figure from the generators, the whole-chain noise estimate, mu, device voltages and saturation margins, power-down current and wake-up times, the gain select's settling, the control logic's bench, flow and leakage, the model bench and its fits, the IIP3 extractor, the Icarus driver, the model records and the record of the I/Q error under mismatch |
| records/ | venmix-records, which adds the benches of the model records, the low-gain two-tone, the gain select's settling and the image tone to venmix |
| signoff/ | The models configuration venmix, the analog configurations of the drawn blocks (venmix_core, venmix_lopoly, venmix_lobuf), the locked limits and the pending list |
| tests/ | pytest tests, with tests/cases/ (inputs written here), tests/fixtures/ (figures typed in from the reference) and tests/faults/ (planted faults) |
| doc/ | The datasheet, design notes, the design review, the corner results, the model, the datasheet plot script with its pictures, and the model records in doc/records/ |

The Python packages are those of requirements.txt, all served as named.

## CI

`.ci/run` installs the Debian packages and the Python packages it uses into `.venv`, then calls
`make check`. It then clones the tree into a fresh folder and runs the two commands above there, as
a new user would. It passes with an empty HOME.

One whole `.ci/run` on a clean clone of commit 6d4c302 took 4324 s of wall time, with 473 min of
CPU, on 8 cores on 2026-12-26, with an empty HOME and a read-only copy of shared/ beside it and no
other run on the machine. That is more than twice the 30 minutes that the specification aims at,
and the aim is not met. The run is bound by CPU: 473 min of work on 8 cores cannot finish in less
than about 59 min, so a shorter CI needs less simulation, not another order of runs. pytest took
102 s (426 passed), the spec checks of venmix 3286 s and its six planted faults 397 s, and the spec
checks of venmix_core, venmix_lobuf and venmix_lopoly 114, 122 and 37 s. The fresh clone's
`make chain` gave 20.17 dB on the worse path at tt. venmix ended SIGNOFF OPEN with only the pending
power-down device voltage open, and venmix_core, venmix_lobuf and venmix_lopoly ended SIGNOFF PASS.
With the polyphase and both LO buffers extracted finger by finger, every chain transient holds about
150 more devices than before, and the model bench's transistor references became its longest runs.
Every time-out is about three times its bench's longest run under load (signoff/venmix.toml). An
earlier run on commit 7595d23, on another machine of the same kind with two other runs beside it,
took 3042 s with 302 min of CPU.
