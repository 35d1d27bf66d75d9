* VENMIX quadrature LO at the quad gates
.include ../netlist/venmix.spice
.include fixtures.spice

* STIMULUS
* The chain_cg stimulus with the RF source at zero, so that both cores load the
* LO buffers as they do while converting. The LO imbalance is zero unless a run
* sets lo_gain_db or lo_phase_deg.
.param lo_gain_db=0 lo_phase_deg=0
xrf rfsrc 0 venmix_rf_source enable=0
xlg rfsrc rfin venmix_gate_coil
xpad rfin 0 venmix_pad
xlo loinp loinn 0 venmix_lo_source_imbalanced vpk=0.32 freq=2.43e9 gain_db={lo_gain_db} phase_deg={lo_phase_deg}
vdd vdd 0 {vdd}

* DEVICE UNDER TEST
xen bias_en rf_en low_gain 0 venmix_enables
xdut rfin loinp loinn ifoutip ifoutin ifoutqp ifoutqn bias_en rf_en low_gain vdd 0 venmix
xifi ifoutip ifoutin venmix_if_load
xifq ifoutqp ifoutqn venmix_if_load

.control
set num_threads=1

* LO TAILS AT THE OPERATING POINT
* An extracted buffer has its tail in unit fingers under Magic's names, so the
* post script finds the tail devices by their nets in the run's own netlist.
op
show m : vgs vds vbs vdsat id

* LO RECORD
* Twelve LO periods on a grid of 80 points a period, of which the last eight are
* kept, so that the record holds an exact number of periods.
let period = 1/2.43e9
let step = period/80
let stop = 12*period
let start = 4*period
save xdut.lopi xdut.loni xdut.lopq xdut.lonq xdut.ifpi xdut.ifni xdut.ifpq xdut.ifnq
+ xdut.xcorei.xp xdut.xcorei.xn xdut.xcoreq.xp xdut.xcoreq.xn
+ xdut.xlobufi.gp xdut.xlobufi.gn xdut.xlobufi.tail xdut.xlobufq.gp xdut.xlobufq.gn xdut.xlobufq.tail
tran $&step $&stop $&start $&step
linearize
set wr_singlescale
set wr_vecnames
wrdata lo_wave.txt v(xdut.lopi) v(xdut.loni) v(xdut.lopq) v(xdut.lonq) v(xdut.ifpi) v(xdut.ifni) v(xdut.ifpq) v(xdut.ifnq)
+ v(xdut.xcorei.xp) v(xdut.xcorei.xn) v(xdut.xcoreq.xp) v(xdut.xcoreq.xn)
+ v(xdut.xlobufi.gp) v(xdut.xlobufi.gn) v(xdut.xlobufi.tail) v(xdut.xlobufq.gp) v(xdut.xlobufq.gn) v(xdut.xlobufq.tail)
.endc
.end
