VENMIX LNA two-port S-parameters from the board side of the gate coil to OUT
.include fixtures.spice
.include ../netlist/venmix_coil.spice
.include ../netlist/venmix_lna.spice
.include ../netlist/venmix_bias.spice

* SUPPLIES
vlna vddlna 0 {vdd}
vbias vddbias 0 {vdd}

* PORTS
* Port 2 reaches OUT through a bench-only ideal DC block, because OUT sits at the LNA supply.
vport1 board 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
cblock out p2 1u

* BOARD
xlg board rfin venmix_gate_coil
xpad rfin 0 venmix_pad

* LNA AND BIAS
xlna rfin out iblna 0 vddlna 0 venmix_lna
xbias iblna ibmix ibloi ibloq ibifi ibifq vddbias vddbias rf_enb vddbias 0 venmix_bias

* OTHER BIAS LOADS
* Diode-connected stand-ins for the common-gate, LO buffer and IF buffer replicas.
xlmix ibmix ibmix 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlloi ibloi ibloi 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlloq ibloq ibloq 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlifi ibifi ibifi 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlifq ibifq ibifq 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1

sp lin 5991 0.1e9 60e9
let s11re = real(S_1_1)
let s11im = imag(S_1_1)
let s12re = real(S_1_2)
let s12im = imag(S_1_2)
let s21re = real(S_2_1)
let s21im = imag(S_2_1)
let s22re = real(S_2_2)
let s22im = imag(S_2_2)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata stability_sp.txt s11re s11im s12re s12im s21re s21im s22re s22im
.endc
.end
