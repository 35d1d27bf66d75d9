VENMIX device voltages at the operating point
.include ../netlist/venmix.spice
.include fixtures.spice

* STIMULUS AT DC
xrf board 0 venmix_rf_source enable=0
xlg board rfin venmix_gate_coil
xpad rfin 0 venmix_pad
xlo loinp loinn 0 venmix_lo_source vpk=0
vdd vdd 0 {vdd}

* DEVICE UNDER TEST
xdut rfin loinp loinn ifoutp ifoutn vdd 0 venmix
xif ifoutp ifoutn venmix_if_load

.control
set num_threads=1
op
show m : vgs vds vbs
.endc
.end
