* Matched 6 dB pi attenuator between 50 ohm terminations
.include ../../benches/fixtures.spice

* At 290 K the pad's noise figure is its loss.
.temp 16.85
xrf rfsrc 0 venmix_rf_source acmag=1
rshunt1 rfsrc 0 150.4760
rseries rfsrc out 37.3519
rshunt2 out 0 150.4760
rload out 0 50 noisy=0

.control
set num_threads=1
set filetype=ascii
noise v(out) v.xrf.vsig lin 3 2.4g 2.5g 1
setplot noise1
write matched_pad_noise.raw
.endc
.end
