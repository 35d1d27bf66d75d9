* VENMIX LNA and balun noise figure
.include ../netlist/venmix.spice
.include fixtures.spice

* STIMULUS
xrf rfsrc 0 venmix_rf_source acmag=1
xlg rfsrc rfin venmix_gate_coil
xpad rfin 0 venmix_pad
xlo loinp loinn 0 venmix_lo_source vpk=0
vdd vdd 0 {vdd}

* DEVICE UNDER TEST
.param low_gain=0
xen bias_en rf_en low_gain 0 venmix_enables low_gain={low_gain}
xdut rfin loinp loinn ifoutip ifoutin ifoutqp ifoutqn bias_en rf_en low_gain vdd 0 venmix
xifi ifoutip ifoutin venmix_if_load
xifq ifoutqp ifoutqn venmix_if_load

* The noise command's last argument makes ngspice keep every generator's own
* output density, which the figure needs to leave out the mixer's generators.
.control
set num_threads=1
set filetype=ascii
noise v(xdut.rfp, xdut.rfn) v.xrf.vsig lin 11 2.4g 2.5g 1
setplot noise1
write noise.raw

* LOW GAIN
alterparam low_gain=1
reset
noise v(xdut.rfp, xdut.rfn) v.xrf.vsig lin 11 2.4g 2.5g 1
* Each noise run adds a spectra plot and an integrated one, so this run's spectra are noise3.
setplot noise3
write noise_low.raw
.endc
.end
