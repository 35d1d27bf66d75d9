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
* The LO imbalance is zero unless a run sets lo_gain_db or lo_phase_deg.
.param pdbm=-40
.param lo_gain_db=0 lo_phase_deg=0
xrf rfsrc 0 venmix_rf_source pdbm={pdbm} freq=2.45e9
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
tran 5p 150n 50n 5p

* OPERATING POINT WHILE CONVERTING
* Coil currents carry each stage's DC current, and coils are never drawn, so their
* names hold after extraction. Each balun secondary feeds one side of both cores.
meas tran i_lna avg i(l.xdut.xlna.xls.lmain) from=50n to=150n
meas tran i_cg_p avg i(l.xdut.xbalun.xsecta.lsec) from=50n to=150n
meas tran i_cg_n avg i(l.xdut.xbalun.xsectb.lsec) from=50n to=150n
let load_drop_i = v(vdd) - (v(xdut.ifpi) + v(xdut.ifni))/2
let load_drop_q = v(vdd) - (v(xdut.ifpq) + v(xdut.ifnq))/2
let lo_common_i = (v(xdut.lopi) + v(xdut.loni))/2
let lo_common_q = (v(xdut.lopq) + v(xdut.lonq))/2
let cg_vds_i = min(v(xdut.xcorei.xp) - v(xdut.rfp), v(xdut.xcorei.xn) - v(xdut.rfn))
let cg_vds_q = min(v(xdut.xcoreq.xp) - v(xdut.rfp), v(xdut.xcoreq.xn) - v(xdut.rfn))
let switch_vds_i = min(min(v(xdut.ifpi), v(xdut.ifni)) - v(xdut.xcorei.xp), min(v(xdut.ifpi), v(xdut.ifni)) - v(xdut.xcorei.xn))
let switch_vds_q = min(min(v(xdut.ifpq), v(xdut.ifnq)) - v(xdut.xcoreq.xp), min(v(xdut.ifpq), v(xdut.ifnq)) - v(xdut.xcoreq.xn))
let if_output_i = min(v(ifoutip), v(ifoutin))
let if_output_q = min(v(ifoutqp), v(ifoutqn))
meas tran v_load_drop_i avg load_drop_i from=50n to=150n
meas tran v_load_drop_q avg load_drop_q from=50n to=150n
meas tran v_if_output_i min if_output_i from=50n to=150n
meas tran v_if_output_q min if_output_q from=50n to=150n
meas tran v_ifbuf_drain_i max v(xdut.xifbufi.vdf) from=50n to=150n
meas tran v_ifbuf_drain_q max v(xdut.xifbufq.vdf) from=50n to=150n
meas tran v_lo_common_i avg lo_common_i from=50n to=150n
meas tran v_lo_common_q avg lo_common_q from=50n to=150n
meas tran v_cg_vds_min_i min cg_vds_i from=50n to=150n
meas tran v_cg_vds_min_q min cg_vds_q from=50n to=150n
meas tran v_switch_vds_min_i min switch_vds_i from=50n to=150n
meas tran v_switch_vds_min_q min switch_vds_q from=50n to=150n
let lna_ma = 1e3*abs(i_lna)
let cg_p_ma = 1e3*abs(i_cg_p)
let cg_n_ma = 1e3*abs(i_cg_n)

* SATURATION OF THE IF SINKS
* Device values are read at the last time point, so the sink margins take the
* least output over the window and the larger Vdsat of the pair. The cores are
* extracted and keep no device names, so the common-gate margin is the stress
* bench's.
let sink_vdsat_i = max(@m.xdut.xifbufi.xsp.msky130_fd_pr__nfet_01v8[vdsat], @m.xdut.xifbufi.xsn.msky130_fd_pr__nfet_01v8[vdsat])
let sink_vdsat_q = max(@m.xdut.xifbufq.xsp.msky130_fd_pr__nfet_01v8[vdsat], @m.xdut.xifbufq.xsn.msky130_fd_pr__nfet_01v8[vdsat])
let sink_margin_i = v_if_output_i - sink_vdsat_i
let sink_margin_q = v_if_output_q - sink_vdsat_q
echo "lna_current_ma = $&lna_ma"
echo "cg_p_current_ma = $&cg_p_ma"
echo "cg_n_current_ma = $&cg_n_ma"
echo "if_sink_margin_i_v = $&sink_margin_i"
echo "if_sink_margin_q_v = $&sink_margin_q"

* RECORD
linearize v(ifoutip) v(ifoutin) v(ifoutqp) v(ifoutqn) v(xrf.emf) v(vdd) i(vdd)
let vif_i = v(ifoutip) - v(ifoutin)
let vif_q = v(ifoutqp) - v(ifoutqn)
let vemf = v(xrf.emf)
let vsupply = v(vdd)
let isupply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata chain_wave.txt vif_i vif_q vemf vsupply isupply
.endc
.end
