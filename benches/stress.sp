VENMIX device voltages at the operating point and under the LO swing
.include ../netlist/venmix.spice
.include fixtures.spice

* STIMULUS
* The chain_cg stimulus. Its sources have no DC part, so the operating point is
* the same as with them off.
xrf rfsrc 0 venmix_rf_source pdbm=-40 freq=2.45e9
xlg rfsrc rfin venmix_gate_coil
xpad rfin 0 venmix_pad
xlo loinp loinn 0 venmix_lo_source vpk=0.32 freq=2.43e9
vdd vdd 0 {vdd}

* DEVICE UNDER TEST
xdut rfin loinp loinn ifoutp ifoutn vdd 0 venmix
xif ifoutp ifoutn venmix_if_load

.control
set num_threads=1

* OPERATING POINT
op
show m : vgs vds vbs

* SWING
* Terminal nets of the switching quad, the LO buffer's pair and the LNA. These are
* schematic net names, which the extracted core keeps.
save v(xdut.ifp) v(xdut.ifn) v(xdut.lop) v(xdut.lon) v(xdut.xcore.xp) v(xdut.xcore.xn)
+ v(xdut.xlobuf.gp) v(xdut.xlobuf.gn) v(xdut.xlobuf.tail)
+ v(xdut.lna_out) v(xdut.xlna.vddl) v(xdut.xlna.x) v(xdut.xlna.g) v(xdut.xlna.s1)
tran 5p 150n 0 5p
set wr_singlescale
set wr_vecnames
wrdata stress_wave.txt v(xdut.ifp) v(xdut.ifn) v(xdut.lop) v(xdut.lon) v(xdut.xcore.xp) v(xdut.xcore.xn)
+ v(xdut.xlobuf.gp) v(xdut.xlobuf.gn) v(xdut.xlobuf.tail)
+ v(xdut.lna_out) v(xdut.xlna.vddl) v(xdut.xlna.x) v(xdut.xlna.g) v(xdut.xlna.s1)
.endc
.end
