* VENMIX chain conversion gain in high gain and in low gain
.include ../netlist/venmix.spice
.include ../netlist/venmix_bias.spice
.include ../netlist/venmix_cgbias.spice
.include ../netlist/venmix_lna.spice
.include ../netlist/venmix_coil.spice
.include ../netlist/venmix_xfmr.spice
.include ../netlist/venmix_balun.spice
.include ../netlist/venmix_mixer_core.spice
.include ../netlist/venmix_mixer_load.spice
.include ../netlist/venmix_lopoly.spice
.include ../netlist/venmix_lobuf.spice
.include ../netlist/venmix_ifbuf.spice
.include fixtures.spice

* STIMULUS
xrf rfsrc 0 venmix_rf_source pdbm=-40 freq=2.45e9
xlg rfsrc rfin venmix_gate_coil
xpad rfin 0 venmix_pad
xlo loinp loinn 0 venmix_lo_source vpk=0.32 freq=2.43e9
vdd vdd 0 {vdd}

* DEVICE UNDER TEST
.param low_gain=0
xen bias_en rf_en low_gain 0 venmix_enables low_gain={low_gain}
xdut rfin loinp loinn ifoutip ifoutin ifoutqp ifoutqn bias_en rf_en low_gain vdd 0 venmix
xifi ifoutip ifoutin venmix_if_load
xifq ifoutqp ifoutqn venmix_if_load

* Each mode is the chain_cg transient, so the high-gain record repeats cg_db.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifoutip) v(ifoutin) v(ifoutqp) v(ifoutqn) v(xrf.emf) v(vdd) i(vdd)

* HIGH GAIN
tran 5p 150n 50n 5p
linearize v(ifoutip) v(ifoutin) v(ifoutqp) v(ifoutqn) v(xrf.emf) v(vdd) i(vdd)
let vif_i = v(ifoutip) - v(ifoutin)
let vif_q = v(ifoutqp) - v(ifoutqn)
let vemf = v(xrf.emf)
let vsupply = v(vdd)
let isupply = -i(vdd)
wrdata chain_high_wave.txt vif_i vif_q vemf vsupply isupply

* LOW GAIN
alterparam low_gain=1
reset
tran 5p 150n 50n 5p
linearize v(ifoutip) v(ifoutin) v(ifoutqp) v(ifoutqn) v(xrf.emf) v(vdd) i(vdd)
let vif_i = v(ifoutip) - v(ifoutin)
let vif_q = v(ifoutqp) - v(ifoutqn)
let vemf = v(xrf.emf)
let vsupply = v(vdd)
let isupply = -i(vdd)
wrdata chain_low_wave.txt vif_i vif_q vemf vsupply isupply
.endc
.end
