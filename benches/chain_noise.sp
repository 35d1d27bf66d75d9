* VENMIX whole-chain noise figure estimate
.include ../netlist/venmix.spice
.include fixtures.spice

* STIMULUS
* The LO sources hold 0 V at DC, so the noise and AC runs see the quad at its
* balance point while the transient sees the full LO swing.
xrf rfsrc 0 venmix_rf_source pdbm=-40 freq=2.45e9 acmag=1
xlg rfsrc rfin venmix_gate_coil
xpad rfin 0 venmix_pad
xlo loinp loinn 0 venmix_lo_source vpk=0.32 freq=2.43e9
vdd vdd 0 {vdd}

* DEVICE UNDER TEST
xen bias_en rf_en low_gain 0 venmix_enables
xdut rfin loinp loinn ifoutip ifoutin ifoutqp ifoutqn bias_en rf_en low_gain vdd 0 venmix
xifi ifoutip ifoutin venmix_if_load
xifq ifoutqp ifoutqn venmix_if_load

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames
option numdgt=10

* FRONT END TO THE I QUAD
* Taken at the quad's sources rather than at RFP and RFN, so that the common-gate
* pair and the bleed count as the RF current that the quad commutates. The Q path
* is the same cells, so the I path stands for both.
noise v(xdut.xcorei.xp, xdut.xcorei.xn) v.xrf.vsig lin 11 2.4g 2.5g 1
setplot noise1
write chain_noise_front.raw

* BACK END AT THE IF
noise v(ifoutip, ifoutin) v.xrf.vsig lin 1 20meg 20meg 1
setplot noise3
write chain_noise_back.raw

* FRONT-END GAIN
ac lin 11 2.4g 2.5g
let mixer_input = mag(v(xdut.rfp) - v(xdut.rfn))/0.5
let quad_input = mag(v(xdut.xcorei.xp) - v(xdut.xcorei.xn))/0.5
wrdata chain_noise_gain.txt mixer_input quad_input

* CHAIN GAIN
* The same stimulus and window as the chain_cg bench.
save ifoutip ifoutin ifoutqp ifoutqn xrf.emf vdd vdd#branch
tran 5p 150n 50n 5p
linearize v(ifoutip) v(ifoutin) v(ifoutqp) v(ifoutqn) v(xrf.emf) v(vdd) i(vdd)
let vif_i = v(ifoutip) - v(ifoutin)
let vif_q = v(ifoutqp) - v(ifoutqn)
let vemf = v(xrf.emf)
let vsupply = v(vdd)
let isupply = -i(vdd)
wrdata chain_wave.txt vif_i vif_q vemf vsupply isupply
.endc
.end
