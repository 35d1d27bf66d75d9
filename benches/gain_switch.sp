* VENMIX gain select settling after LOW_GAIN changes
.include ../netlist/venmix.spice
.include fixtures.spice

* STIMULUS
* RF and LO off, because only the steering gates and the cascode node move.
xrf rfsrc 0 venmix_rf_source enable=0
xlg rfsrc rfin venmix_gate_coil
xpad rfin 0 venmix_pad
xlo loinp loinn 0 venmix_lo_source vpk=0
vdd vdd 0 {vdd}

* ENABLES
* LOW_GAIN steps as the logic's register would, to low gain at 101 ns and back at 701 ns.
vbias bias_en 0 {vdd}
vrf rf_en 0 {vdd}
vgain low_gain 0 pwl(0 0 100n 0 101n {vdd} 700n {vdd} 701n 0)

* DEVICE UNDER TEST
xdut rfin loinp loinn ifoutip ifoutin ifoutqp ifoutqn bias_en rf_en low_gain vdd 0 venmix
xifi ifoutip ifoutin venmix_if_load
xifq ifoutqp ifoutqn venmix_if_load

.control
set num_threads=1
save xdut.xlna.hg xdut.xlna.lg xdut.xlna.x
tran 0.2n 1300n 0 0.2n
linearize
set wr_singlescale
set wr_vecnames
wrdata gain_switch.txt v(xdut.xlna.hg) v(xdut.xlna.lg) v(xdut.xlna.x)
.endc
.end
