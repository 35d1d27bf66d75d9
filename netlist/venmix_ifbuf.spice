.subckt venmix_ifbuf INP INN OUTP OUTN IB VDD VSS

* BIAS
xref IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 50 uA

* FOLLOWERS
xfp VDD INP OUTP VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 $ gm of 15 mS against the 2 mS load
xfn VDD INN OUTN VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 $ gm of 15 mS against the 2 mS load

* SINKS
xsp OUTP IB VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=24 ad=34.8 as=36.25 pd=250.32 ps=260.75 $ 24 units, 1.2 mA, Vdsat low enough for ss at 85 C with low R
xsn OUTN IB VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=24 ad=34.8 as=36.25 pd=250.32 ps=260.75 $ 24 units, 1.2 mA, Vdsat low enough for ss at 85 C with low R

.ends venmix_ifbuf
