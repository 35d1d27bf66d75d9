VENMIX balun S-parameters between 100 ohm ports
.include ../netlist/venmix_xfmr.spice
.include ../netlist/venmix_balun.spice

* PORTS
* Every port is a 100 ohm source, so S_i1 = 2 V_i / E - delta_i1 with E = 1.
vin ein 0 dc 0 ac 1
rin ein in 100
vp ep 0 dc 0 ac 0
rp ep outp 100
vn en 0 dc 0 ac 0
rn en outn 100
xbalun in outp outn 0 venmix_balun

.control
set num_threads=1
ac lin 51 2.2e9 2.7e9
let s11 = 2 * v(in) - 1
let s21 = 2 * v(outp)
let s31 = 2 * v(outn)
let cmrr = db((s21 - s31) / (s21 + s31))
let il = -10 * log10(mag(s21)^2 + mag(s31)^2)
let rl = -db(s11)
let cmrr_min_db = vecmin(cmrr)
let rl_min_db = vecmin(rl)
let il_db = il[25]
let rl_db = rl[25]
let amplitude_db = db(s21[25] / s31[25])
let phase_deg = 180 / pi * cph(-s21[25] / s31[25])
print cmrr_min_db rl_min_db il_db rl_db amplitude_db phase_deg
.endc
.end
