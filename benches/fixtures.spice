* VENMIX bench fixtures

* RF SOURCE
* The source resistor runs at the circuit temperature. An instance temp on it is
* not honoured by ngspice's noise analysis, so the noise figure script refers the
* source's noise to 290 K itself.
.subckt venmix_rf_source OUT VSS pdbm=-40 freq=2.45e9 acmag=0 enable=1
.param vopen={enable*2*sqrt(100*1e-3*pwr(10, pdbm/10))}
vsig emf VSS dc 0 ac {acmag} sin(0 {vopen} {freq})
rsrc emf OUT 50
.ends venmix_rf_source

* OFF-CHIP GATE COIL
* Series loss fixed for Q 30 at 2.45 GHz
.subckt venmix_gate_coil A B ind=6.8n
lcoil A mid {ind}
rloss mid B {2*3.14159265*2.45e9*ind/30}
.ends venmix_gate_coil

* PAD ESTIMATE
.subckt venmix_pad PAD VSS
cpad PAD VSS 0.2p
croute PAD VSS 0.05p
.ends venmix_pad

* LO SOURCE
* Sine on each side, 180 degrees apart, 50 ohm each side, no DC.
* vpk=0 leaves the quad at its DC balance point for AC and noise benches.
.subckt venmix_lo_source P N VSS vpk=0.32 freq=2.43e9
vlop ep VSS dc 0 sin(0 {vpk} {freq} 0 0 0)
vlon en VSS dc 0 sin(0 {vpk} {freq} 0 0 180)
rlop ep P 50
rlon en N 50
.ends venmix_lo_source

* IF LOAD
.subckt venmix_if_load P N
rload P N 1k
cload P N 1p
.ends venmix_if_load

* TWO-TONE RF SOURCE
* Both tones in series behind one 50 ohm resistor, each at pdbm available
.subckt venmix_two_tone_source OUT VSS pdbm=-30 freq1=2.46e9 freq2=2.47e9
.param vopen={2*sqrt(100*1e-3*pwr(10, pdbm/10))}
vtone1 emf1 VSS dc 0 sin(0 {vopen} {freq1})
vtone2 emf emf1 dc 0 sin(0 {vopen} {freq2})
rsrc emf OUT 50
.ends venmix_two_tone_source

* IMBALANCED LO SOURCE
* The LO source with gain_db between the two sides and phase_deg off 180 degrees,
* each split evenly between P and N so that the mean drive stays at vpk.
.subckt venmix_lo_source_imbalanced P N VSS vpk=0.32 freq=2.43e9 gain_db=0 phase_deg=0
vlop ep VSS dc 0 sin(0 {vpk*pwr(10, gain_db/40)} {freq} 0 0 {phase_deg/2})
vlon en VSS dc 0 sin(0 {vpk*pwr(10, -gain_db/40)} {freq} 0 0 {180 - phase_deg/2})
rlop ep P 50
rlon en N 50
.ends venmix_lo_source_imbalanced

* ENABLES
* The levels that the control logic holds once READY is high, from sources of their
* own so that the supply current stays the receiver's.
.subckt venmix_enables BIAS_EN RF_EN LOW_GAIN VSS low_gain=0
vbias BIAS_EN VSS {vdd}
vrf RF_EN VSS {vdd}
vgain LOW_GAIN VSS {low_gain*vdd}
.ends venmix_enables
