.subckt venmix_bias IB_LNA IB_MIX IB_LOI IB_LOQ IB_IFI IB_IFQ BIAS_EN RF_EN VDD VSS

* NMOS PAIR
xn1 ng ng VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long L for matching, unit of the K=4 ratio
xn2a pg ng sr VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units for K=4
xn2b pg ng sr VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2c pg ng sr VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2d pg ng sr VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrs sr VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10.0 $ 2.6 kohm sets the reference near 40 uA

* PMOS MIRROR
xp1 ng pg VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ wide so that VDD - Vsg leaves the NMOS pair in saturation at ss, 1.62 V, -40 C
xp2 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ matches xp1

* OUTPUTS
xplna IB_LNA pg VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74 $ five fingers against four give 50 uA
xpmix IB_MIX pg VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
xploi IB_LOI pg VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
xploq IB_LOQ pg VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
xpifi IB_IFI pg VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
xpifq IB_IFQ pg VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74

* START-UP
* The pull-up is a resistor, so no MOSFET holds the rail once the core runs.
* The sense pair is stacked because it holds VDD before the core starts.
xrsu1 VDD su1 VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 300 kohm in three pieces keeps the idle draw near 6 uA
xrsu2 su1 su2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrsu3 su2 kick VSS sky130_fd_pr__res_high_po w=0.35 l=100
xns1 kick ng sn VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sinks several times the pull-up current once running
xns2 sn ng VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnk pg kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only needs to pull pg below the PMOS threshold

.ends venmix_bias
