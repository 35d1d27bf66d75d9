.subckt venmix_ifbuf INP INN OUTP OUTN IB VDD VSS

* BIAS
xref IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit, 50 uA

* FOLLOWERS
xfp VDD INP OUTP VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 $ gm of 15 mS against the 2 mS load
xfn VDD INN OUTN VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 $ gm of 15 mS against the 2 mS load

* SINKS
xsp OUTP IB VSS VSS sky130_fd_pr__nfet_01v8 w=144 l=0.5 nf=24 ad=20.88 as=21.75 pd=151.92 ps=158.75 $ 24 units, 1.2 mA, low Vdsat
xsn OUTN IB VSS VSS sky130_fd_pr__nfet_01v8 w=144 l=0.5 nf=24 ad=20.88 as=21.75 pd=151.92 ps=158.75 $ 24 units, 1.2 mA, low Vdsat

.ends venmix_ifbuf
