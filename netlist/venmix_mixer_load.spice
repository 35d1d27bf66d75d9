.subckt venmix_mixer_load IFP IFN VDD

* LOADS
* The load resistors are placed over an n-well tied to VDD, so their bodies go to
* VDD and the cell needs no VSS port.
xrlp VDD IFP VDD sky130_fd_pr__res_high_po w=2.85 l=6.65 $ 900 ohm sets the conversion gain
xrln VDD IFN VDD sky130_fd_pr__res_high_po w=2.85 l=6.65 $ 900 ohm sets the conversion gain

* IF POLE
xcp IFP VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.52 pF plus the quad and follower for 300 MHz
xcn IFN VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.52 pF plus the quad and follower for 300 MHz

.ends venmix_mixer_load
