* VENMIX chain conversion gain and supply power
.include ../netlist/venmix.spice
.include ../netlist/venmix_bias.spice
.include ../netlist/venmix_cgbias.spice
.include ../netlist/venmix_lna.spice
.include ../netlist/venmix_coil.spice
.include ../netlist/venmix_xfmr.spice
.include ../netlist/venmix_balun.spice
.include ../netlist/venmix_mixer_core.spice
.include ../netlist/venmix_mixer_load.spice
.include ../netlist/venmix_lopoly.spice
.include ../netlist/venmix_lobuf.spice
.include ../netlist/venmix_ifbuf.spice
.include fixtures.spice

* STIMULUS
.param pdbm=-40
xrf rfsrc 0 venmix_rf_source pdbm={pdbm} freq=2.45e9
xlg rfsrc rfin venmix_gate_coil
xpad rfin 0 venmix_pad
xlo loinp loinn 0 venmix_lo_source vpk=0.32 freq=2.43e9
vdd vdd 0 {vdd}

* DEVICE UNDER TEST
xdut rfin loinp loinn ifoutip ifoutin ifoutqp ifoutqn vdd 0 venmix
xifi ifoutip ifoutin venmix_if_load
xifq ifoutqp ifoutqn venmix_if_load

.control
set num_threads=1
tran 5p 150n 50n 5p

* OPERATING POINT WHILE CONVERTING
* Coil currents carry each stage's DC current, and coils are never drawn, so their
* names hold after extraction.
meas tran i_lna avg i(l.xdut.xlna.xls.lmain) from=50n to=150n
meas tran i_cg_p avg i(l.xdut.xbalun.xsecta.lsec) from=50n to=150n
meas tran i_cg_n avg i(l.xdut.xbalun.xsectb.lsec) from=50n to=150n
let load_drop = v(vdd) - v(xdut.ifp)
let lo_common = (v(xdut.lop) + v(xdut.lon))/2
let cg_vds = v(xdut.xcore.xp) - v(xdut.rfp)
let switch_vds = v(xdut.ifp) - v(xdut.xcore.xp)
meas tran v_load_drop avg load_drop from=50n to=150n
meas tran v_if_input avg v(xdut.ifp) from=50n to=150n
meas tran v_if_output avg v(ifoutp) from=50n to=150n
meas tran v_lo_common avg lo_common from=50n to=150n
meas tran v_cg_vds_min min cg_vds from=50n to=150n
meas tran v_switch_vds_min min switch_vds from=50n to=150n
let lna_ma = 1e3*abs(i_lna)
let cg_p_ma = 1e3*abs(i_cg_p)
let cg_n_ma = 1e3*abs(i_cg_n)
let sink_margin = v_if_output - @m.xdut.xifbuf.xsp.msky130_fd_pr__nfet_01v8[vdsat]
echo "lna_current_ma = $&lna_ma"
echo "cg_p_current_ma = $&cg_p_ma"
echo "cg_n_current_ma = $&cg_n_ma"
echo "if_sink_margin_v = $&sink_margin"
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
