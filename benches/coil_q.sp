VENMIX venmix_coil Q and DC resistance at 1.5 nH
.include ../netlist/venmix_coil.spice

* AC DRIVE
* B and SUB grounded, so the port sees Y11 as in the coil's own Q definition.
vac a 0 dc 0 ac 1
xcoil a 0 0 venmix_coil ind=1.5n

* DC DRIVE
idc 0 d dc 1m
xdc d 0 0 venmix_coil ind=1.5n

.control
set num_threads=1
op
let rdc_ohm = v(d) / 1m
print rdc_ohm
ac lin 1 1e9 1e9
let z = -1 / i(vac)
let q_1g = imag(z) / real(z)
print q_1g
ac lin 1 2.45e9 2.45e9
let z = -1 / i(vac)
let q_2g45 = imag(z) / real(z)
let leff_nh = imag(z) / (2 * pi * 2.45e9) * 1e9
print q_2g45 leff_nh
ac lin 1 5e9 5e9
let z = -1 / i(vac)
let q_5g = imag(z) / real(z)
print q_5g
ac lin 1 10e9 10e9
let z = -1 / i(vac)
let q_10g = imag(z) / real(z)
print q_10g
.endc
.end
