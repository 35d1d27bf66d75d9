* VENMIX balun output gains and common-gate input admittance, LO at DC balance
.include probed.spice

* STIMULUS
xrf rfsrc 0 venmix_rf_source acmag=1
xlg rfsrc rfin venmix_gate_coil
xpad rfin 0 venmix_pad
xlo loinp loinn 0 venmix_lo_source vpk=0
vdd vdd 0 {vdd}

* DEVICE UNDER TEST
xen bias_en rf_en low_gain 0 venmix_enables
xdut rfin loinp loinn ifoutip ifoutin ifoutqp ifoutqn bias_en rf_en low_gain vdd 0 venmix_probed
xifi ifoutip ifoutin venmix_if_load
xifq ifoutqp ifoutqn venmix_if_load

.control
set num_threads=1
ac lin 3 2.44g 2.46g
let gain_p = v(xdut.rfp)/v(xdut.lna_out)
let gain_n = v(xdut.rfn)/v(xdut.lna_out)
let admittance_p = i(v.xdut.vprobe_p)/v(xdut.rfp)
let admittance_n = i(v.xdut.vprobe_n)/v(xdut.rfn)
let gain_p_re = real(gain_p[1])
let gain_p_im = imag(gain_p[1])
let gain_n_re = real(gain_n[1])
let gain_n_im = imag(gain_n[1])
let admittance_p_re = real(admittance_p[1])
let admittance_p_im = imag(admittance_p[1])
let admittance_n_re = real(admittance_n[1])
let admittance_n_im = imag(admittance_n[1])
let frequency_hz = real(frequency[1])
echo "frequency_hz = $&frequency_hz"
echo "gain_p_re = $&gain_p_re"
echo "gain_p_im = $&gain_p_im"
echo "gain_n_re = $&gain_n_re"
echo "gain_n_im = $&gain_n_im"
echo "admittance_p_re = $&admittance_p_re"
echo "admittance_p_im = $&admittance_p_im"
echo "admittance_n_re = $&admittance_n_re"
echo "admittance_n_im = $&admittance_n_im"
.endc
.end
