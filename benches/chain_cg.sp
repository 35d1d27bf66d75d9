* VENMIX chain conversion gain and supply power
.include ../netlist/venmix.spice
.include fixtures.spice

* STIMULUS
.param pdbm=-40
xrf rfsrc 0 venmix_rf_source pdbm={pdbm} freq=2.45e9
xlg rfsrc rfin venmix_gate_coil
xpad rfin 0 venmix_pad
xlo loinp loinn 0 venmix_lo_source vpk=0.32 freq=2.43e9
vdd vdd 0 {vdd}

* DEVICE UNDER TEST
xdut rfin loinp loinn ifoutp ifoutn vdd 0 venmix
xif ifoutp ifoutn venmix_if_load

.control
set num_threads=1
tran 5p 150n 50n 5p
linearize v(ifoutp) v(ifoutn) v(xrf.emf) v(vdd) i(vdd)
let vif = v(ifoutp) - v(ifoutn)
let vemf = v(xrf.emf)
let vsupply = v(vdd)
let isupply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata chain_wave.txt vif vemf vsupply isupply
.endc
.end
