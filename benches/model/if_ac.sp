* VENMIX IF response of both paths, differential current into each mixer load, LO at DC balance
.include probed.spice

* STIMULUS
xrf rfsrc 0 venmix_rf_source
xlg rfsrc rfin venmix_gate_coil
xpad rfin 0 venmix_pad
xlo loinp loinn 0 venmix_lo_source vpk=0
vdd vdd 0 {vdd}

* DEVICE UNDER TEST
xen bias_en rf_en low_gain 0 venmix_enables
xdut rfin loinp loinn ifoutip ifoutin ifoutqp ifoutqn bias_en rf_en low_gain vdd 0 venmix_probed if_ac=1e-4
xifi ifoutip ifoutin venmix_if_load
xifq ifoutqp ifoutqn venmix_if_load

.control
set num_threads=1
ac dec 20 1meg 1g
let load = mag(v(xdut.ifpi) - v(xdut.ifni))
let output = mag(v(ifoutip) - v(ifoutin))
let load_q = mag(v(xdut.ifpq) - v(xdut.ifnq))
let output_q = mag(v(ifoutqp) - v(ifoutqn))
set wr_singlescale
set wr_vecnames
wrdata if_response.txt load output load_q output_q
.endc
.end
