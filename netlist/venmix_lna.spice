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
xm2 OUT vddl x VSS sky130_fd_pr__nfet_01v8 w=196 l=0.15 nf=70 ad=28.42 as=29.23 pd=216.3 ps=222.5 $ same fingers as xm1 so the two share diffusion

* LOAD
xld OUT vddl VSS venmix_coil ind=3.2n $ Rp near 400 ohm at Q 8
xct OUT vddl sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.89 pF with the drain and coil plate capacitance resonates OUT at 2.45 GHz
xrq OUT vddl VSS sky130_fd_pr__res_high_po w=5.73 l=5.1 $ 360 ohm across the tank gives 2 dB of surplus gain back as IIP3

* SUPPLY FILTER
* The 25 ohm drop keeps OUT and the cascode gate below 1.95 V to VSS when VDD is 1.98 V.
xrf1 VDD vddl VSS sky130_fd_pr__res_high_po w=5.73 l=1.8 $ seven strips of 175 ohm share the 3.5 mA
xrf2 VDD vddl VSS sky130_fd_pr__res_high_po w=5.73 l=1.8
xrf3 VDD vddl VSS sky130_fd_pr__res_high_po w=5.73 l=1.8
xrf4 VDD vddl VSS sky130_fd_pr__res_high_po w=5.73 l=1.8
xrf5 VDD vddl VSS sky130_fd_pr__res_high_po w=5.73 l=1.8
xrf6 VDD vddl VSS sky130_fd_pr__res_high_po w=5.73 l=1.8
xrf7 VDD vddl VSS sky130_fd_pr__res_high_po w=5.73 l=1.8
xcd1 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 10 pF in four plates returns the tank current locally
xcd2 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcd3 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcd4 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* GATE BIAS
xmr IB IB sr VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ one finger of xm1
xrr sr VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.33 $ 148 ohm, 70 times the 2.11 ohm DC resistance of xls
xcb IB VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF filters the replica noise ahead of xrb
xrb IB g VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm, large beside the source so its noise stays small

.ends venmix_lna
