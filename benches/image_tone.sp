* VENMIX image rejection read directly, wanted and image tones in turn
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
* The wanted tone sits 20 MHz above the LO and the image 20 MHz below it, at
* the same available power.
.param pdbm=-40
.param rf_hz=2.45e9
xrf rfsrc 0 venmix_rf_source pdbm={pdbm} freq={rf_hz}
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
set wr_singlescale
set wr_vecnames

* WANTED TONE
tran 5p 150n 50n 5p
linearize v(ifoutip) v(ifoutin) v(ifoutqp) v(ifoutqn) v(xrf.emf)
let vif_i = v(ifoutip) - v(ifoutin)
let vif_q = v(ifoutqp) - v(ifoutqn)
let vemf = v(xrf.emf)
wrdata image_wanted.txt vif_i vif_q vemf

* IMAGE TONE
alterparam rf_hz=2.41e9
reset
tran 5p 150n 50n 5p
linearize v(ifoutip) v(ifoutin) v(ifoutqp) v(ifoutqn) v(xrf.emf)
let vif_i = v(ifoutip) - v(ifoutin)
let vif_q = v(ifoutqp) - v(ifoutqn)
let vemf = v(xrf.emf)
wrdata image_image.txt vif_i vif_q vemf
.endc
.end
