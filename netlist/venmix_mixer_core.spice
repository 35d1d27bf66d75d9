.subckt venmix_mixer_core RFP RFN LOP LON IFP IFN IB VDD VSS

* COMMON-GATE BIAS
xrep IB IB srep VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one CG finger, 50 uA to 1 mA is 1:20
xrrep srep VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.59 $ 168 ohm, 20 times the first balun's 8.38 ohm secondary. Today's 5.35 ohm runs the pair 3 percent above the ratio
xrgate IB cg VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm keeps the bypass off the replica
xcgate cg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, 36 ohm at 2.45 GHz

* COMMON-GATE PAIR
xcgp XP cg RFP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.09 pd=45.8 ps=48.1 $ gm 9.5 mS, gm + gmb 11 mS at 1 mA
xcgn XN cg RFN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.09 pd=45.8 ps=48.1 $ gm 9.5 mS, gm + gmb 11 mS at 1 mA

* SWITCHING QUAD
xswa IFP LOP XP VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ low Vov for sharp commutation
xswb IFN LON XP VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ equal to xswa
xswc IFN LOP XN VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ equal to xswa
xswd IFP LON XN VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ equal to xswa

* BLEED REFERENCE
xbra vbp IB sbra VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica unit, 50 uA
xrbra sbra VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.59 $ same as the replica resistor
xbrb vbp IB sbrb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica unit, 50 uA
xrbrb sbrb VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.59 $ same as the replica resistor
xbd vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two 50 uA units

* BLEED
xblp XP vbp VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=13 ad=3.77 as=4.06 pd=29.77 ps=32.06 $ thirteen units, load drop within 0.5 V at high constant-gm current
xbln XN vbp VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=13 ad=3.77 as=4.06 pd=29.77 ps=32.06 $ thirteen units, load drop within 0.5 V at high constant-gm current

.ends venmix_mixer_core
