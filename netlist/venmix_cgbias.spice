.subckt venmix_cgbias IB CG VBP VDD VSS

* COMMON-GATE REPLICA
* One replica and one bypassed gate node for both cores, so that the RF current
* splits between I and Q by device matching alone.
xrep IB IB srep VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one CG finger, 50 uA against 1 mA a side over both cores is 1:20
xrrep srep VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 107 ohm at tt, 20 times the 5.35 ohm balun secondary
xrgate IB CG VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm keeps the bypass off the replica
xcgate CG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, 36 ohm at 2.45 GHz, same gate width as the single pair

* BLEED REFERENCE
xbra VBP IB sbra VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica unit, 50 uA
xrbra sbra VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.6 $ same as the replica resistor
xbrb VBP IB sbrb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica unit, 50 uA
xrbrb sbrb VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.6 $ same as the replica resistor
xbd VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=5 ad=1.45 as=1.74 pd=11.45 ps=13.74 $ five bleed units on 100 uA, same length as the bleed

.ends venmix_cgbias
