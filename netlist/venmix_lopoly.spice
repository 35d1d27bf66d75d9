.subckt venmix_lopoly INP INN IP QP IN QN VSS

* INPUT COUPLING
* A pin may carry DC, so the polyphase is AC-coupled and returned to VSS.
xccp INP ap sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ 3 pF, 22 ohm at the LO against the first stage's 250 ohm
xccn INN an sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ 3 pF, 22 ohm at the LO against the first stage's 250 ohm
xrdp ap VSS VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm DC return, 5 MHz corner with the coupling
xrdn an VSS VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm DC return, 5 MHz corner with the coupling

* FIRST STAGE
* The Q inputs sit at VSS, not on the I inputs, so the kit's RC spread shows as
* amplitude error between I and Q and leaves their phases 90 degrees apart.
xr11 ap m1 VSS sky130_fd_pr__res_high_po w=5.73 l=3.15 $ 250 ohm, wide for matching
xr12 VSS m2 VSS sky130_fd_pr__res_high_po w=5.73 l=3.15 $ 250 ohm
xr13 an m3 VSS sky130_fd_pr__res_high_po w=5.73 l=3.15 $ 250 ohm
xr14 VSS m4 VSS sky130_fd_pr__res_high_po w=5.73 l=3.15 $ 250 ohm
xc11 VSS m1 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ 0.32 pF, pole at 2.0 GHz
xc12 an m2 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ 0.32 pF
xc13 VSS m3 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ 0.32 pF
xc14 ap m4 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ 0.32 pF

* SECOND STAGE
xr21 m1 IP VSS sky130_fd_pr__res_high_po w=5.73 l=7.56 $ 500 ohm, twice the first stage to load it lightly
xr22 m2 QN VSS sky130_fd_pr__res_high_po w=5.73 l=7.56 $ 500 ohm
xr23 m3 IN VSS sky130_fd_pr__res_high_po w=5.73 l=7.56 $ 500 ohm
xr24 m4 QP VSS sky130_fd_pr__res_high_po w=5.73 l=7.56 $ 500 ohm
xc21 m2 IP sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3 $ 0.11 pF, pole at 2.9 GHz
xc22 m3 QN sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3 $ 0.11 pF
xc23 m4 IN sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3 $ 0.11 pF
xc24 m1 QP sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3 $ 0.11 pF

.ends venmix_lopoly
