.subckt venmix_mixer_load IFP IFN VDD

* LOADS
* The load resistors are placed over an n-well tied to VDD, so their bodies go to
* VDD and the cell needs no VSS port.
xrlp VDD IFP VDD sky130_fd_pr__res_high_po w=2.85 l=11.6 $ 1.46 kohm at tt, drop within 0.5 V at ss_hot_low
xrln VDD IFN VDD sky130_fd_pr__res_high_po w=2.85 l=11.6 $ 1.46 kohm at tt, drop within 0.5 V at ss_hot_low

* IF POLE
xcp IFP VDD sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3 $ 0.26 pF plus the quad and follower for an IF pole near 390 MHz at tt
xcn IFN VDD sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3 $ 0.26 pF plus the quad and follower for an IF pole near 390 MHz at tt

.ends venmix_mixer_load
