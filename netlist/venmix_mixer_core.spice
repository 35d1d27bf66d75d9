.subckt venmix_mixer_core RFP RFN LOP LON IFP IFN CG VBP VDD VSS

* COMMON-GATE PAIR
* Half of the balun's current at the single-path density, so the I and Q cores in
* parallel terminate the balun as one full-size pair did.
xcgp XP CG RFP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.19 $ ten replica fingers, 0.5 mA
xcgn XN CG RFN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.19 $ ten replica fingers, 0.5 mA

* SWITCHING QUAD
xswa IFP LOP XP VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ half the single-path quad at half its current
xswb IFN LON XP VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ equal to xswa
xswc IFN LOP XN VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ equal to xswa
xswd IFP LON XN VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ equal to xswa

* BLEED
xblp XP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.5 nf=13 ad=3.77 as=4.06 pd=29.77 ps=32.06 $ thirteen units from the shared reference, long for matching between the I and Q cores
xbln XN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.5 nf=13 ad=3.77 as=4.06 pd=29.77 ps=32.06 $ thirteen units from the shared reference, long for matching between the I and Q cores

.ends venmix_mixer_core
