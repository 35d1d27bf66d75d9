.subckt venmix RFIN LOINP LOINN IFOUTP IFOUTN VDD VSS

* BIAS
xbias ib_lna ib_mix ib_lo ib_if VDD VSS venmix_bias

* RF PATH
xlna RFIN lna_out ib_lna VDD VSS venmix_lna
xbalun lna_out rfp rfn VSS venmix_balun
xcore rfp rfn lop lon ifp ifn ib_mix VDD VSS venmix_mixer_core
xload ifp ifn VDD venmix_mixer_load
xifbuf ifp ifn IFOUTP IFOUTN ib_if VDD VSS venmix_ifbuf

* LO PATH
xlobuf LOINP LOINN lop lon ib_lo VDD VSS venmix_lobuf

* WIRE LOAD ESTIMATES
* Parasitic estimates, not designed parts, so they are plain capacitors. About
* 0.1 fF/um for a met3 or met4 run over field, at the planned floorplan's lengths.
* The mixer core is drawn and extracted, so its port nets keep only the run
* outside it, to its pins at the edge. That is 18 um, half the core's width,
* shorter than the planned centre-to-centre length.
cw_lna_out lna_out VSS 30f
cw_rfp rfp VSS 18f
cw_rfn rfn VSS 18f
cw_lop lop VSS 13f
cw_lon lon VSS 13f
cw_ifp ifp VSS 8f
cw_ifn ifn VSS 8f
cw_ifoutp IFOUTP VSS 20f
cw_ifoutn IFOUTN VSS 20f
.ends venmix
