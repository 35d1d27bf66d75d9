VENMIX bias start-up from a slow supply ramp
.include ../netlist/venmix.spice
.include fixtures.spice

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 100u {vdd})

* RF AND LO OFF
xrf board 0 venmix_rf_source enable=0
xlg board rfin venmix_gate_coil
xpad rfin 0 venmix_pad
xlo loinp loinn 0 venmix_lo_source vpk=0

* DEVICE UNDER TEST
xen bias_en rf_en low_gain 0 venmix_enables
xdut rfin loinp loinn ifoutip ifoutin ifoutqp ifoutqn bias_en rf_en low_gain vdd 0 venmix
xifi ifoutip ifoutin venmix_if_load
xifq ifoutqp ifoutqn venmix_if_load

* REFERENCE RESISTOR PROBE
* A copy of the bias core's resistor carries a known bench current, so the reference
* current is read as the core resistor's drop over its resistance at this corner.
iprobe 0 rp 10u
xrprobe rp 0 0 sky130_fd_pr__res_high_po w=1.41 l=10.0

.control
set num_threads=1

tran 0.1u 150u uic
let iref = v(xdut.xbias.sr)/(v(rp)/10u)
meas tran irefend find iref at=150u
meas tran isupply find i(vdd) at=150u
meas tran kickend find v(xdut.xbias.kick) at=150u
meas tran vddstart find v(vdd) when iref=10u rise=1
let iref_ua = irefend*1e6
let idle_ma = -isupply*1e3
echo "iref_ua = $&iref_ua"
echo "idle_ma = $&idle_ma"
echo "kick_v = $&kickend"
echo "vdd_at_start_v = $&vddstart"
.endc
.end
