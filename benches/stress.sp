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
xen bias_en rf_en low_gain 0 venmix_enables
xdut rfin loinp loinn ifoutip ifoutin ifoutqp ifoutqn bias_en rf_en low_gain vdd 0 venmix
xifi ifoutip ifoutin venmix_if_load
xifq ifoutqp ifoutqn venmix_if_load

.control
set num_threads=1

* HIGH GAIN OPERATING POINT
* Each state's device table follows its own marker, which the post script splits on.
op
let supply_v = v(vdd)
set supply = $&supply_v
echo "STATE high_gain"
show m : vgs vds vbs vdsat id

* BLOCK CURRENTS
* The cores are extracted, so their current is read from the balun secondaries,
* which carry both common-gate pairs and bleeds to ground. The bias block's
* figure includes the mirror outputs into every block's replica. The rest is the
* shared common-gate bias, whose devices the block figures leave out.
let lna_block_ma = 1e3*@m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id]
let core_block_ma = 1e3*(abs(i(l.xdut.xbalun.xsecta.lsec)) + abs(i(l.xdut.xbalun.xsectb.lsec)))
let lobuf_block_ma = -1e3*i(vdd) - lna_block_ma - core_block_ma - 1e3*(@m.xdut.xifbufi.xsp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xifbufi.xsn.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xifbufq.xsp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xifbufq.xsn.msky130_fd_pr__nfet_01v8[id] + abs(@m.xdut.xbias.xp1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xp2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xplna.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xpmix.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xploi.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xploq.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xpifi.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xpifq.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcgbias.xbd.msky130_fd_pr__pfet_01v8[id]))
let ifbuf_block_ma = 1e3*(@m.xdut.xifbufi.xsp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xifbufi.xsn.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xifbufq.xsp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xifbufq.xsn.msky130_fd_pr__nfet_01v8[id])
let bias_block_ma = 1e3*(abs(@m.xdut.xbias.xp1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xp2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xplna.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xpmix.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xploi.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xploq.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xpifi.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xpifq.msky130_fd_pr__pfet_01v8[id]))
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
* Terminal nets of both quads, both LO buffers' pairs and the LNA. These are
* schematic net names, which the extracted cores keep.
save v(xdut.ifpi) v(xdut.ifni) v(xdut.lopi) v(xdut.loni) v(xdut.xcorei.xp) v(xdut.xcorei.xn)
+ v(xdut.ifpq) v(xdut.ifnq) v(xdut.lopq) v(xdut.lonq) v(xdut.xcoreq.xp) v(xdut.xcoreq.xn)
+ v(xdut.xlobufi.gp) v(xdut.xlobufi.gn) v(xdut.xlobufi.tail)
+ v(xdut.xlobufq.gp) v(xdut.xlobufq.gn) v(xdut.xlobufq.tail)
+ v(xdut.lna_out) v(xdut.xlna.vddl) v(xdut.xlna.x) v(xdut.xlna.g) v(xdut.xlna.s1)
tran 5p 150n 0 5p
set wr_singlescale
set wr_vecnames
wrdata stress_wave.txt v(xdut.ifpi) v(xdut.ifni) v(xdut.lopi) v(xdut.loni) v(xdut.xcorei.xp) v(xdut.xcorei.xn)
+ v(xdut.ifpq) v(xdut.ifnq) v(xdut.lopq) v(xdut.lonq) v(xdut.xcoreq.xp) v(xdut.xcoreq.xn)
+ v(xdut.xlobufi.gp) v(xdut.xlobufi.gn) v(xdut.xlobufi.tail)
+ v(xdut.xlobufq.gp) v(xdut.xlobufq.gn) v(xdut.xlobufq.tail)
+ v(xdut.lna_out) v(xdut.xlna.vddl) v(xdut.xlna.x) v(xdut.xlna.g) v(xdut.xlna.s1)

* LOW GAIN
* The LNA steers its signal current to vddl, so its devices and the bias see new
* operating points. 60 ns covers three IF periods of the LO and RF swing.
* A second transient starts from the first one's reactive state, which kicked
* lna_out to 3 V, so every state after the first begins with reset.
reset
alter v.xen.vgain dc = $supply
op
echo "STATE low_gain"
show m : vgs vds vbs vdsat id
tran 5p 60n 0 5p
wrdata stress_low_wave.txt v(xdut.ifpi) v(xdut.ifni) v(xdut.lopi) v(xdut.loni) v(xdut.xcorei.xp) v(xdut.xcorei.xn)
+ v(xdut.ifpq) v(xdut.ifnq) v(xdut.lopq) v(xdut.lonq) v(xdut.xcoreq.xp) v(xdut.xcoreq.xn)
+ v(xdut.xlobufi.gp) v(xdut.xlobufi.gn) v(xdut.xlobufi.tail)
+ v(xdut.xlobufq.gp) v(xdut.xlobufq.gn) v(xdut.xlobufq.tail)
+ v(xdut.lna_out) v(xdut.xlna.vddl) v(xdut.xlna.x) v(xdut.xlna.g) v(xdut.xlna.s1)

* POWER-DOWN WITH THE LO RUNNING
* The synthesiser may keep the LO running while the receiver sleeps, so the LO
* pins stay driven at 0.32 V a side with every enable low.
reset
alter v.xen.vbias dc = 0
alter v.xen.vrf dc = 0
op
echo "STATE power_down"
show m : vgs vds vbs vdsat id
tran 5p 30n 0 5p
wrdata stress_pd_wave.txt v(xdut.ifpi) v(xdut.ifni) v(xdut.lopi) v(xdut.loni) v(xdut.xcorei.xp) v(xdut.xcorei.xn)
+ v(xdut.ifpq) v(xdut.ifnq) v(xdut.lopq) v(xdut.lonq) v(xdut.xcoreq.xp) v(xdut.xcoreq.xn)
+ v(xdut.xlobufi.gp) v(xdut.xlobufi.gn) v(xdut.xlobufi.tail)
+ v(xdut.xlobufq.gp) v(xdut.xlobufq.gn) v(xdut.xlobufq.tail)
+ v(xdut.lna_out) v(xdut.xlna.vddl) v(xdut.xlna.x) v(xdut.xlna.g) v(xdut.xlna.s1)
.endc
.end
