.subckt venmix_lobuf LOINP LOINN LOP LON IB ENB VDD VSS

* BIAS
xref IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 50 uA, 10 um for a low tail Vdsat at 1.62 V
xgb vgb IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 50 uA, 10 um for a low tail Vdsat at 1.62 V
xrgb vddlo vgb VSS sky130_fd_pr__res_high_po w=1.41 l=16.5 $ 4.06 kohm below the load supply, the old 6 kohm from VDD less the supply drop

* INPUT COUPLING
xcinp LOINP gp sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pF, 14 times the gate with its Miller part
xcinn LOINN gn sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pF, 14 times the gate with its Miller part
xrbp vgb gp VSS sky130_fd_pr__res_high_po w=0.69 l=40 $ 20 kohm, corner 8 MHz
xrbn vgb gn VSS sky130_fd_pr__res_high_po w=0.69 l=40 $ 20 kohm, corner 8 MHz

* CML PAIR
xinp LON gp tail VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.38 pd=42.9 ps=47.19 $ low Vov for sharp LO edges, low VGS for tail headroom at 1.62 V
xinn LOP gn tail VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.38 pd=42.9 ps=47.19 $ low Vov for sharp LO edges, low VGS for tail headroom at 1.62 V
xtail tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29.0 as=31.9 pd=205.8 ps=226.38 $ 20 units, 1 mA
xrlp vddlo LOP VSS sky130_fd_pr__res_high_po w=2.85 l=2.69 $ 450 ohm, common mode VDD - 0.30 V with the supply drop
xrln vddlo LON VSS sky130_fd_pr__res_high_po w=2.85 l=2.69 $ 450 ohm, common mode VDD - 0.30 V with the supply drop

* LOAD SUPPLY
* The off side of LOP and LON rises to the load supply, so the loads sit one drop below VDD to
* keep the quad gates and the pair's drains within 1.95 V of the body at 1.98 V.
xhead vddsw ENB VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=0.2 nf=30 ad=43.5 as=44.95 pd=308.7 ps=319 $ 300 um for 16 ohm at tt and 20 ohm at ss_hot_low, a 21 mV drop at tt beside the 79 ohm loads' supply drop
xrs1 vddsw vddlo VSS sky130_fd_pr__res_high_po w=5.73 l=1.5 $ two strips of 158 ohm, 79 ohm, the single-path drop at 1 mA
xrs2 vddsw vddlo VSS sky130_fd_pr__res_high_po w=5.73 l=1.5
xcs vddlo VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF holds the load supply at AC ground at the LO

* POWER-DOWN
* The LO may keep running while the receiver sleeps. With ENB high the header opens and the
* load supply and gate bias fall to VSS, so the pair's gates swing about VSS and nothing that
* the LO reaches sits at VDD.
xpd vddlo ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, carries only the header's leakage
xsh LOP ENB LON VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58 $ shorts the LO that the pair's gate-drain capacitance still couples to LOP and LON

.ends venmix_lobuf
