VENMIX input match at the board side of the gate coil
.include ../netlist/venmix.spice
.include fixtures.spice

* STIMULUS
xrf board 0 venmix_rf_source acmag=1
xlg board rfin venmix_gate_coil
xpad rfin 0 venmix_pad
xlo loinp loinn 0 venmix_lo_source vpk=0
vdd vdd 0 {vdd}

* DEVICE UNDER TEST
.param low_gain=0
xen bias_en rf_en low_gain 0 venmix_enables low_gain={low_gain}
xdut rfin loinp loinn ifoutip ifoutin ifoutqp ifoutqn bias_en rf_en low_gain vdd 0 venmix
xifi ifoutip ifoutin venmix_if_load
xifq ifoutqp ifoutqn venmix_if_load

.control
set num_threads=1

op
let supply_ma = -i(vdd)*1e3
echo "supply_ma = $&supply_ma"

* The source's open-circuit AC voltage is 1, so S11 = 2 V(board) - 1.
ac lin 201 2.3e9 2.6e9
let s11db = db(2*v(board) - 1)
let gaindb = db(v(xdut.lna_out)/0.5)
meas ac s11_max_db max s11db from=2.4e9 to=2.5e9
meas ac s11_2g45_db find s11db at=2.45e9
meas ac lna_gain_db find gaindb at=2.45e9

* SWEEP RECORD
set wr_singlescale
set wr_vecnames
wrdata s11_sweep.txt s11db

* LOW GAIN
alterparam low_gain=1
reset
ac lin 101 2.4e9 2.5e9
let s11db = db(2*v(board) - 1)
let gaindb = db(v(xdut.lna_out)/0.5)
meas ac s11_low_max_db max s11db from=2.4e9 to=2.5e9
meas ac lna_gain_low_db find gaindb at=2.45e9
.endc
.end
