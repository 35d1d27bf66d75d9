* VENMIX balun-output common-mode rejection
.include ../netlist/venmix.spice
.include fixtures.spice

* STIMULUS
xrf rfsrc 0 venmix_rf_source acmag=1
xlg rfsrc rfin venmix_gate_coil
xpad rfin 0 venmix_pad
xlo loinp loinn 0 venmix_lo_source vpk=0
vdd vdd 0 {vdd}

* DEVICE UNDER TEST
xen bias_en rf_en low_gain 0 venmix_enables
xdut rfin loinp loinn ifoutip ifoutin ifoutqp ifoutqn bias_en rf_en low_gain vdd 0 venmix
xifi ifoutip ifoutin venmix_if_load
xifq ifoutqp ifoutqn venmix_if_load

.control
set num_threads=1
ac lin 51 2.2g 2.7g
let differential = mag(v(xdut.rfp) - v(xdut.rfn))
let common = mag(v(xdut.rfp) + v(xdut.rfn))
let rejection = 20*log10(differential/common)
meas ac cmrr_min_db min rejection from=2.2g to=2.7g

* SWEEP RECORD
set wr_singlescale
set wr_vecnames
wrdata cmrr_sweep.txt rejection
.endc
.end
