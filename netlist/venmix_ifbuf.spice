.subckt venmix_ifbuf INP INN OUTP OUTN IB VDD VSS

* BIAS
xref IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ mirror unit, 50 uA

* SUPPLY DROP
* The follower drains sit below VDD so that no drain holds the whole 1.98 V to its body.
xrd1 VDD vdf VSS sky130_fd_pr__res_high_po w=5.73 l=1.5 $ three strips of 158 ohm, 53 ohm, about the single-path drop at 1.4 mA
xrd2 VDD vdf VSS sky130_fd_pr__res_high_po w=5.73 l=1.5
xrd3 VDD vdf VSS sky130_fd_pr__res_high_po w=5.73 l=1.5
xcdf vdf VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF holds the drains at AC ground through the IF band

* FOLLOWERS
xfp vdf INP OUTP VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 $ gm of 15 mS against the 2 mS load
xfn vdf INN OUTN VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 $ gm of 15 mS against the 2 mS load

* SINKS
xsp OUTP IB VSS VSS sky130_fd_pr__nfet_01v8 w=210 l=0.5 nf=14 ad=30.45 as=32.63 pd=216.02 ps=236.45 $ 14 units, 0.7 mA, 15 um units for Vdsat at ss_hot_low
xsn OUTN IB VSS VSS sky130_fd_pr__nfet_01v8 w=210 l=0.5 nf=14 ad=30.45 as=32.63 pd=216.02 ps=236.45 $ 14 units, 0.7 mA, 15 um units for Vdsat at ss_hot_low

.ends venmix_ifbuf
