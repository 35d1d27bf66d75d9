* VENMIX LNA single tone, balun outputs on linear terminations
.include terminated.spice

* STIMULUS
.param pdbm=-40
xrf rfsrc 0 venmix_rf_source pdbm={pdbm} freq=2.45e9
xlg rfsrc rfin venmix_gate_coil
xpad rfin 0 venmix_pad
xlo loinp loinn 0 venmix_lo_source vpk=0
vdd vdd 0 {vdd}

* DEVICE UNDER TEST
xen bias_en rf_en low_gain 0 venmix_enables
xdut rfin loinp loinn ifoutip ifoutin ifoutqp ifoutqn bias_en rf_en low_gain vdd 0 venmix_terminated
xifi ifoutip ifoutin venmix_if_load
xifq ifoutqp ifoutqn venmix_if_load

* The record spans 49 RF periods.
.control
set num_threads=1
tran 5p 30n 10n 5p
linearize v(xdut.lna_out) v(xrf.emf)
let vout = v(xdut.lna_out)
let vemf = v(xrf.emf)
set wr_singlescale
set wr_vecnames
wrdata lna_wave.txt vout vemf
.endc
.end
