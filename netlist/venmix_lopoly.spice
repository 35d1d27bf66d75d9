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
* Every resistor and capacitor of both stages is a pair of equal units in parallel,
* so that the layout can place the four branches of a stage about one centroid.
xr11a ap m1 VSS sky130_fd_pr__res_high_po w=2.85 l=3.15 $ two 493 ohm strips, 247 ohm, as one 5.73 um strip of the same length
xr11b ap m1 VSS sky130_fd_pr__res_high_po w=2.85 l=3.15
xr12a VSS m2 VSS sky130_fd_pr__res_high_po w=2.85 l=3.15
xr12b VSS m2 VSS sky130_fd_pr__res_high_po w=2.85 l=3.15
xr13a an m3 VSS sky130_fd_pr__res_high_po w=2.85 l=3.15
xr13b an m3 VSS sky130_fd_pr__res_high_po w=2.85 l=3.15
xr14a VSS m4 VSS sky130_fd_pr__res_high_po w=2.85 l=3.15
xr14b VSS m4 VSS sky130_fd_pr__res_high_po w=2.85 l=3.15
xc11a VSS m1 sky130_fd_pr__cap_mim_m3_1 w=8.79 l=8.79 $ two 0.16 pF plates, 0.32 pF, pole at 2.0 GHz
xc11b VSS m1 sky130_fd_pr__cap_mim_m3_1 w=8.79 l=8.79
xc12a an m2 sky130_fd_pr__cap_mim_m3_1 w=8.79 l=8.79
xc12b an m2 sky130_fd_pr__cap_mim_m3_1 w=8.79 l=8.79
xc13a VSS m3 sky130_fd_pr__cap_mim_m3_1 w=8.79 l=8.79
xc13b VSS m3 sky130_fd_pr__cap_mim_m3_1 w=8.79 l=8.79
xc14a ap m4 sky130_fd_pr__cap_mim_m3_1 w=8.79 l=8.79
xc14b ap m4 sky130_fd_pr__cap_mim_m3_1 w=8.79 l=8.79

* SECOND STAGE
xr21a m1 IP VSS sky130_fd_pr__res_high_po w=2.85 l=7.54 $ two 981 ohm strips, 491 ohm, twice the first stage to load it lightly
xr21b m1 IP VSS sky130_fd_pr__res_high_po w=2.85 l=7.54
xr22a m2 QN VSS sky130_fd_pr__res_high_po w=2.85 l=7.54
xr22b m2 QN VSS sky130_fd_pr__res_high_po w=2.85 l=7.54
xr23a m3 IN VSS sky130_fd_pr__res_high_po w=2.85 l=7.54
xr23b m3 IN VSS sky130_fd_pr__res_high_po w=2.85 l=7.54
xr24a m4 QP VSS sky130_fd_pr__res_high_po w=2.85 l=7.54
xr24b m4 QP VSS sky130_fd_pr__res_high_po w=2.85 l=7.54
xc21a m2 IP sky130_fd_pr__cap_mim_m3_1 w=5.11 l=5.11 $ two 56 fF plates, 0.11 pF, pole at 2.9 GHz
xc21b m2 IP sky130_fd_pr__cap_mim_m3_1 w=5.11 l=5.11
xc22a m3 QN sky130_fd_pr__cap_mim_m3_1 w=5.11 l=5.11
xc22b m3 QN sky130_fd_pr__cap_mim_m3_1 w=5.11 l=5.11
xc23a m4 IN sky130_fd_pr__cap_mim_m3_1 w=5.11 l=5.11
xc23b m4 IN sky130_fd_pr__cap_mim_m3_1 w=5.11 l=5.11
xc24a m1 QP sky130_fd_pr__cap_mim_m3_1 w=5.11 l=5.11
xc24b m1 QP sky130_fd_pr__cap_mim_m3_1 w=5.11 l=5.11

.ends venmix_lopoly
