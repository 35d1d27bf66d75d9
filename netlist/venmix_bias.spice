.subckt venmix_bias IB_LNA IB_MIX IB_LOI IB_LOQ IB_IFI IB_IFQ BIAS_EN RF_EN RF_ENB VDD VSS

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
xplna IB_LNA pgo VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74 $ five fingers against four give 50 uA
xpmix IB_MIX pgo VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
xploi IB_LOI pgo VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
xploq IB_LOQ pgo VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
xpifi IB_IFI pgo VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
xpifq IB_IFQ pgo VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74

* START-UP
* The pull-up is a resistor behind a switch that is fully on once BIAS_EN is high, so no
* MOSFET holds the rail once the core runs. The sense pair is stacked because it holds VDD
* before the core starts.
xrsu1 sutop su1 VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 300 kohm in three pieces keeps the idle draw near 6 uA
xrsu2 su1 su2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrsu3 su2 kick VSS sky130_fd_pr__res_high_po w=0.35 l=100
xns1 kick ng sn VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sinks several times the pull-up current once running
xns2 sn ng VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnk pg kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only needs to pull pg below the PMOS threshold

* ENABLE LEVELS
* The enables swing rail to rail, and at 1.98 V an NMOS gate on one would hold the whole
* supply to its body. Each enable therefore reaches NMOS gates from a divider tap at 0.95 of
* its level, and each complement falls only to the 0.05 tap, so that neither the inverter's
* PMOS nor a PMOS switch that the complement turns on holds the whole supply.
xrbt BIAS_EN bias_hi VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ one unit of 21 kohm, so the divider draws 4 uA from the logic while enabled
xrbm bias_hi bias_lo VSS sky130_fd_pr__res_high_po w=0.35 l=376 $ eighteen units in one strip
xrbb bias_lo VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ one unit, so the low tap sits at 0.05 of the enable
xrrt RF_EN rf_hi VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ as xrbt
xrrm rf_hi rf_lo VSS sky130_fd_pr__res_high_po w=0.35 l=376 $ as xrbm
xrrb rf_lo VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ as xrbb

* COMPLEMENTS
xibp bias_enb bias_hi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, its gate sits 0.05 VDD below its source while enabled
xibn bias_enb bias_hi bias_lo VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the complement at the low tap against the weak PMOS
xirp rf_enb rf_hi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, as xibp
xirn rf_enb rf_hi rf_lo VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xibn

* POWER-DOWN
* BIAS_EN low takes the core's gates to their rails, opens the start-up string at its top
* and holds the sense node low, so that the start-up does not fight the hold.
xhpg pg BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, the core is off while it holds
xhng ng bias_enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, as xhpg
xhk kick bias_enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, the string is open while it holds
xsut sutop bias_enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um long so that it leaks little when open, and its 16 kohm is small beside the 300 kohm string

* RF_EN low parks the outputs' gate line at VDD and pulls every IB line to VSS, which turns
* off each block's mirror with its own reference. Nothing switches in series with a bias current.
xpass pgo rf_hi pg VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, it carries no DC and pg sits about 1 V below its gate
xhpgo pgo RF_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, the outputs may take a few hundred ns to turn off
xdlna IB_LNA rf_enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small and long, its off current beside 50 uA is negligible
xdmix IB_MIX rf_enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xdlna
xdloi IB_LOI rf_enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xdlna
xdloq IB_LOQ rf_enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xdlna
xdifi IB_IFI rf_enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xdlna
xdifq IB_IFQ rf_enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xdlna

.ends venmix_bias
