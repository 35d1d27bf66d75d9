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
show m : vgs vds vbs vdsat id

* BLOCK CURRENTS
* The core is extracted, so its current is read from the balun secondaries,
* which carry the common-gate pair and the bleed to ground. The bias block's
* figure includes the mirror outputs into every block's replica. The rest is the
* core's bleed reference, which the extracted netlist does not name.
let lna_block_ma = 1e3*@m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id]
let core_block_ma = 1e3*(abs(i(l.xdut.xbalun.xsecta.lsec)) + abs(i(l.xdut.xbalun.xsectb.lsec)))
let lobuf_block_ma = 1e3*(@m.xdut.xlobuf.xtail.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xlobuf.xgb.msky130_fd_pr__nfet_01v8[id])
let ifbuf_block_ma = 1e3*(@m.xdut.xifbuf.xsp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xifbuf.xsn.msky130_fd_pr__nfet_01v8[id])
let bias_block_ma = 1e3*(abs(@m.xdut.xbias.xp1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xp2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xplna.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xpmix.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xplo.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xpif.msky130_fd_pr__pfet_01v8[id]))
let supply_idle_ma = -1e3*i(vdd)
let other_block_ma = supply_idle_ma - lna_block_ma - core_block_ma - lobuf_block_ma - ifbuf_block_ma - bias_block_ma
echo "lna_block_ma = $&lna_block_ma"
echo "core_block_ma = $&core_block_ma"
echo "lobuf_block_ma = $&lobuf_block_ma"
echo "ifbuf_block_ma = $&ifbuf_block_ma"
echo "bias_block_ma = $&bias_block_ma"
echo "supply_idle_ma = $&supply_idle_ma"
echo "other_block_ma = $&other_block_ma"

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
