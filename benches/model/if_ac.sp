* VENMIX IF response, differential current into the mixer load, LO at DC balance
.include probed.spice

* STIMULUS
xrf rfsrc 0 venmix_rf_source
xlg rfsrc rfin venmix_gate_coil
xpad rfin 0 venmix_pad
xlo loinp loinn 0 venmix_lo_source vpk=0
vdd vdd 0 {vdd}

* DEVICE UNDER TEST
xdut rfin loinp loinn ifoutp ifoutn vdd 0 venmix_probed if_ac=1e-4
xif ifoutp ifoutn venmix_if_load

.control
set num_threads=1
ac dec 20 1meg 1g
let load = mag(v(xdut.ifp) - v(xdut.ifn))
let output = mag(v(ifoutp) - v(ifoutn))
set wr_singlescale
set wr_vecnames
wrdata if_response.txt load output
.endc
.end
