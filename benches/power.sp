VENMIX power-down and wake-up under the control logic
.include ../netlist/venmix.spice
.include fixtures.spice

* TIMING
* EN rises, falls once the chain has settled, stays low for 1 ms with the clock
* stopped, and rises again with the clock running.
.param t_en1=100n t_off=4u t_pd=1m t_wake=4u
.param t_en2={t_off + t_pd}
.param t_end={t_en2 + t_wake}
.param t_clock=31.25n
.csparam t_end={t_end}
.csparam t_pdstop={t_en2 - 20u}

* SUPPLY AND LOGIC INPUTS
vdd vdd 0 {vdd}
vrst rst_n 0 {vdd}
vgain gain_low 0 0
ven en 0 pwl(0 0 {t_en1} 0 {t_en1 + 0.2n} {vdd} {t_off} {vdd} {t_off + 0.2n} 0 {t_en2} 0 {t_en2 + 0.2n} {vdd})

* CLOCK
* Two pulse trains in series, so that no edge falls in the power-down. The first stops
* before EN falls, the second starts 0.5 us before EN rises again.
vclk1 clk clk2 pulse(0 {vdd} 0 0.2n 0.2n {t_clock/2 - 0.2n} {t_clock} {floor(t_off/t_clock) - 2})
vclk2 clk2 0 pulse(0 {vdd} {t_en2 - 0.5u} 0.2n 0.2n {t_clock/2 - 0.2n} {t_clock})

* CONTROL LOGIC
* venmix_ctrl in Icarus, compiled into the run folder before the first analysis, which
* is when d_cosim loads it. The last output echoes EN to check the bit order.
ain [clk rst_n en gain_low] [d_clk d_rst_n d_en d_gain_low] power_adc
aout [d_clk d_rst_n d_en d_gain_low] [d_bias_en d_rf_en d_low_gain d_ready d_echo] power_ctrl
adac [d_bias_en d_rf_en d_low_gain d_ready d_echo] [bias_en rf_en low_gain ready echo] power_dac
.model power_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model power_ctrl d_cosim simulation="ivlng" sim_args=["power_ctrl.vvp"]
.model power_dac dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

* RF AND LO OFF
* The LO at its DC balance, because a running LO would need a few ps a step through
* every microsecond of both wake-ups.
xrf board 0 venmix_rf_source enable=0
xlg board rfin venmix_gate_coil
xpad rfin 0 venmix_pad
xlo loinp loinn 0 venmix_lo_source vpk=0

* DEVICE UNDER TEST
xdut rfin loinp loinn ifoutip ifoutin ifoutqp ifoutqn bias_en rf_en low_gain vdd 0 venmix
xifi ifoutip ifoutin venmix_if_load
xifq ifoutqp ifoutqn venmix_if_load

* REFERENCE RESISTOR PROBE
* As in the start-up bench, the reference current is the core resistor's drop over the
* resistance of a copy that carries a known current.
iprobe 0 rp 10u
xrprobe rp 0 0 sky130_fd_pr__res_high_po w=1.41 l=10.0

* INTEGRATION
* Once the clock stops the step grows to 0.5 us, where trapezoidal integration rings in
* the supply current. Gear does not.
.option method=gear

.control
set num_threads=1
shell iverilog -g2012 -o power_ctrl.vvp $ROOT/benches/power_ctrl.sv $ROOT/rtl/venmix_ctrl.sv

save time v(en) v(echo) v(bias_en) v(rf_en) v(ready) i(vdd) v(rp) v(xdut.xbias.sr) v(ifoutip) v(ifoutin) v(ifoutqp) v(ifoutqn)
stop when time > $&t_pdstop
tran 0.5u $&t_end
echo "POWER-DOWN DEVICES"
show m : vgs vds vbs vdsat id
delete all
resume
let iref = v(xdut.xbias.sr)/(v(rp)/10u)
let cm_i = (v(ifoutip) + v(ifoutin))/2
let cm_q = (v(ifoutqp) + v(ifoutqn))/2
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata power_wave.txt v(en) v(echo) v(bias_en) v(rf_en) v(ready) supply iref cm_i cm_q
.endc
.end
