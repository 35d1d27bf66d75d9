.subckt venmix_lna RFIN OUT IB LOW_GAIN VDD VSS

* INPUT
xcin1 RFIN g sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ four plates give 6 pF, so its series reactance in the gate branch stays small
xcin2 RFIN g sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcin3 RFIN g sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcin4 RFIN g sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcex g s1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF added to Cgs puts the real part where the pad and gate coil match 50 ohm

* GAIN STAGE
xm1 x g s1 VSS sky130_fd_pr__nfet_01v8 w=196 l=0.15 nf=70 ad=28.42 as=29.23 pd=216.3 ps=222.5 $ 70 fingers of 2.8 um, 70 times the replica, 3.5 mA
xls s1 VSS VSS venmix_coil ind=1.5n $ 1.5 nH degeneration, its DC drop is copied by xrr

* LOAD
xld OUT vddl VSS venmix_coil ind=3.2n $ Rp near 400 ohm at Q 8
xct OUT vddl sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5 $ 0.85 pF resonates OUT at 2.45 GHz with the balun's 63 - j18 ohm across the tank
xrq OUT vddl VSS sky130_fd_pr__res_high_po w=5.73 l=7.1 $ 470 ohm, where the IIP3 stretch margin meets the noise figure margin

* CASCODE AND GAIN STEP
* In low gain xm2b turns off and xm3 turns on, so M1's signal current splits 4 to 20
* between OUT and vddl.
xm2 OUT vcg x VSS sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54 $ four of the 24 low-gain fingers stay on OUT, a 17.4 dB step at tt with the ripple on vddl
xm2b OUT hg x VSS sky130_fd_pr__nfet_01v8 w=184.8 l=0.15 nf=66 ad=26.8 as=27.61 pd=203.9 ps=210.1 $ with xm2, the 70 fingers of xm1 in high gain
xm3 vddl lg x VSS sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=20 ad=8.932 as=8.12 pd=67.98 ps=61.8 $ 20 fingers, as few as the step allows, since it loads x when off

* CASCODE GATES
* The steered current ripples vddl, so the gate of xm2 is filtered off it. Static
* inverters on vddl hold the gates of xm2b and xm3 at vddl or VSS with no DC current.
xrcg vddl vcg VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm, large beside the 6.5 ohm of vddl's plates at 2.45 GHz
xccg vcg VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, a 16 MHz corner
* LOW_GAIN swings to VDD, so the first inverter takes it from a tap at 0.95 of its level,
* which keeps the NMOS gate within 1.95 V of its body at 1.98 V, as the bias enables do.
xrgt LOW_GAIN gain_tap VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ one unit of 21 kohm, 4 uA from the logic in low gain only
xrgb gain_tap VSS VSS sky130_fd_pr__res_high_po w=0.35 l=396 $ nineteen units, the tap at 0.95
xhgn hg gain_tap VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 um long to keep power-down leakage small
xhgp hg gain_tap vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xhgn, off in low gain with its gate within 10 mV of vddl
xlgn lg hg VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xhgn
xlgp lg hg vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xhgn
xchg hg VSS sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4 $ 2 pF, about ten times the Cgs of xm2b
xclg lg VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, over ten times the Cgs of xm3

* SUPPLY FILTER
* The 25 ohm drop keeps OUT and the cascode gate below 1.95 V to VSS when VDD is 1.98 V.
xrf1 VDD vddl VSS sky130_fd_pr__res_high_po w=5.73 l=1.8 $ seven strips of 175 ohm share the 3.5 mA
xrf2 VDD vddl VSS sky130_fd_pr__res_high_po w=5.73 l=1.8
xrf3 VDD vddl VSS sky130_fd_pr__res_high_po w=5.73 l=1.8
xrf4 VDD vddl VSS sky130_fd_pr__res_high_po w=5.73 l=1.8
xrf5 VDD vddl VSS sky130_fd_pr__res_high_po w=5.73 l=1.8
xrf6 VDD vddl VSS sky130_fd_pr__res_high_po w=5.73 l=1.8
xrf7 VDD vddl VSS sky130_fd_pr__res_high_po w=5.73 l=1.8
xcd1 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 10 pF in four plates returns the tank and steered currents locally
xcd2 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcd3 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcd4 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* GATE BIAS
xmr IB IB sr VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ one finger of xm1
xrr sr VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.33 $ 148 ohm, 70 times the 2.11 ohm DC resistance of xls
xcb IB VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF filters the replica noise ahead of xrb
xrb IB g VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm, large beside the source so its noise stays small

.ends venmix_lna
