.subckt venmix_lopoly INP INN IP QP IN QN VSS

* INPUT COUPLING
xccp INP ap sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, small beside the first stage's impedance
xccn INN an sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, small beside the first stage's impedance
xrdp ap VSS VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm holds the coupled inputs at VSS
xrdn an VSS VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm holds the coupled inputs at VSS

* FIRST STAGE
* The Q inputs sit at AC ground, so the kit's RC spread shows as amplitude error only.
xr11 ap m1 VSS sky130_fd_pr__res_high_po w=2.85 l=1.6 $ about 250 ohm, pole near 2.0 GHz
xr12 VSS m2 VSS sky130_fd_pr__res_high_po w=2.85 l=1.6
xr13 an m3 VSS sky130_fd_pr__res_high_po w=2.85 l=1.6
xr14 VSS m4 VSS sky130_fd_pr__res_high_po w=2.85 l=1.6
xc11 VSS m1 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ about 0.32 pF
xc12 an m2 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xc13 VSS m3 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xc14 ap m4 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

* SECOND STAGE
xr21 m1 IP VSS sky130_fd_pr__res_high_po w=2.85 l=3.4 $ about 500 ohm, pole near 2.9 GHz
xr22 m2 QN VSS sky130_fd_pr__res_high_po w=2.85 l=3.4
xr23 m3 IN VSS sky130_fd_pr__res_high_po w=2.85 l=3.4
xr24 m4 QP VSS sky130_fd_pr__res_high_po w=2.85 l=3.4
xc21 m2 IP sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4 $ about 0.11 pF
xc22 m3 QN sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
xc23 m4 IN sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
xc24 m1 QP sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4

.ends venmix_lopoly
