* VENMIX mixer cores, loads and IF buffers driven from an ideal differential source behind the balun's output impedance
.include driven.spice

* STIMULUS
* The LNA stays for its bias current, with its RF source off. The balun is replaced
* by the differential source inside venmix_driven.
.param emf=0
xrf rfsrc 0 venmix_rf_source enable=0
xlg rfsrc rfin venmix_gate_coil
xpad rfin 0 venmix_pad
xlo loinp loinn 0 venmix_lo_source vpk=0.32 freq=2.43e9
vdd vdd 0 {vdd}

* DEVICE UNDER TEST
xen bias_en rf_en low_gain 0 venmix_enables
xdut rfin loinp loinn ifoutip ifoutin ifoutqp ifoutqn bias_en rf_en low_gain vdd 0 venmix_driven emf={emf}
xifi ifoutip ifoutin venmix_if_load
xifq ifoutqp ifoutqn venmix_if_load

.control
set num_threads=1
tran 5p 150n 50n 5p
linearize v(xdut.ep) v(xdut.en) v(xdut.rfp) v(xdut.rfn) v(xdut.ifpi) v(xdut.ifni) v(xdut.lopi) v(xdut.loni) v(ifoutip) v(ifoutin)
+ v(xdut.ifpq) v(xdut.ifnq) v(xdut.lopq) v(xdut.lonq) v(ifoutqp) v(ifoutqn)
let vemf = v(xdut.ep) - v(xdut.en)
let vrf = v(xdut.rfp) - v(xdut.rfn)
let vcore = v(xdut.ifpi) - v(xdut.ifni)
let vlo = v(xdut.lopi) - v(xdut.loni)
let vif = v(ifoutip) - v(ifoutin)
let vcore_q = v(xdut.ifpq) - v(xdut.ifnq)
let vlo_q = v(xdut.lopq) - v(xdut.lonq)
let vif_q = v(ifoutqp) - v(ifoutqn)
set wr_singlescale
set wr_vecnames
wrdata mixer_wave.txt vemf vrf vcore vlo vif vcore_q vlo_q vif_q
.endc
.end
