VENMIX READY against the gain settling under the control logic
.include ../netlist/venmix.spice
.include fixtures.spice

* TIMING
* EN rises with the clock running, GAIN_LOW asks for low gain once READY is high and
* for high gain again once the low gain is ready.
.param t_en=100n t_low=1.8u t_high=2.8u t_end=3.8u
.param t_clock=31.25n
.csparam t_end={t_end}

* SUPPLY AND LOGIC INPUTS
vdd vdd 0 {vdd}
vrst rst_n 0 {vdd}
ven en 0 pwl(0 0 {t_en} 0 {t_en + 0.2n} {vdd})
vgain gain_low 0 pwl(0 0 {t_low} 0 {t_low + 0.2n} {vdd} {t_high} {vdd} {t_high + 0.2n} 0)
vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n {t_clock/2 - 0.2n} {t_clock})

* CONTROL LOGIC
* venmix_ctrl in Icarus, as in the power bench. The last output echoes EN.
ain [clk rst_n en gain_low] [d_clk d_rst_n d_en d_gain_low] ready_adc
aout [d_clk d_rst_n d_en d_gain_low] [d_bias_en d_rf_en d_low_gain d_ready d_echo] ready_ctrl
adac [d_bias_en d_rf_en d_low_gain d_ready d_echo] [bias_en rf_en low_gain ready echo] ready_dac
.model ready_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model ready_ctrl d_cosim simulation="ivlng" sim_args=["power_ctrl.vvp"]
.model ready_dac dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

* RF AND LO OFF
* Only the steering gates, the cascode node and the DC levels move with the gain, and a
* running LO would need a few ps a step through every microsecond.
xrf board 0 venmix_rf_source enable=0
xlg board rfin venmix_gate_coil
xpad rfin 0 venmix_pad
xlo loinp loinn 0 venmix_lo_source vpk=0

* DEVICE UNDER TEST
xdut rfin loinp loinn ifoutip ifoutin ifoutqp ifoutqn bias_en rf_en low_gain vdd 0 venmix
xifi ifoutip ifoutin venmix_if_load
xifq ifoutqp ifoutqn venmix_if_load

.control
set num_threads=1
shell iverilog -g2012 -o power_ctrl.vvp $ROOT/benches/power_ctrl.sv $ROOT/rtl/venmix_ctrl.sv

save v(en) v(echo) v(low_gain) v(ready) v(xdut.xlna.hg) v(xdut.xlna.lg) v(xdut.xlna.x) v(ifoutip) v(ifoutin) v(ifoutqp) v(ifoutqn)
tran 0.5n $&t_end 0 0.5n
linearize
let cm_i = (v(ifoutip) + v(ifoutin))/2
let cm_q = (v(ifoutqp) + v(ifoutqn))/2
set wr_singlescale
set wr_vecnames
wrdata gain_ready.txt v(en) v(echo) v(low_gain) v(ready) v(xdut.xlna.hg) v(xdut.xlna.lg) v(xdut.xlna.x) cm_i cm_q
.endc
.end
