* VENMIX balun output impedance with the mixer cores removed, LNA attached, differential test current
.include unloaded.spice

* STIMULUS
xrf rfsrc 0 venmix_rf_source acmag=0
xlg rfsrc rfin venmix_gate_coil
xpad rfin 0 venmix_pad
xlo loinp loinn 0 venmix_lo_source vpk=0
vdd vdd 0 {vdd}

* DEVICE UNDER TEST
xen bias_en rf_en low_gain 0 venmix_enables
xdut rfin loinp loinn ifoutip ifoutin ifoutqp ifoutqn bias_en rf_en low_gain vdd 0 venmix_unloaded
xifi ifoutip ifoutin venmix_if_load
xifq ifoutqp ifoutqn venmix_if_load

* The test current enters RFP and leaves RFN, so each side reads its own
* impedance less the coupling to the other, as the cores' differential current sees it.
.control
set num_threads=1
ac lin 1 1k 1k
let dc_p_re = real(v(xdut.rfp))
let dc_n_re = real(-v(xdut.rfn))
echo "dc_p_re = $&dc_p_re"
echo "dc_n_re = $&dc_n_re"
ac lin 3 2.44g 2.46g
let z_p = v(xdut.rfp)
let z_n = -v(xdut.rfn)
let z_p_re = real(z_p[1])
let z_p_im = imag(z_p[1])
let z_n_re = real(z_n[1])
let z_n_im = imag(z_n[1])
let frequency_hz = real(frequency[1])
echo "frequency_hz = $&frequency_hz"
echo "z_p_re = $&z_p_re"
echo "z_p_im = $&z_p_im"
echo "z_n_re = $&z_n_re"
echo "z_n_im = $&z_n_im"
.endc
.end
