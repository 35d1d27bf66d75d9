.subckt venmix RFIN LOINP LOINN IFOUTIP IFOUTIN IFOUTQP IFOUTQN BIAS_EN RF_EN LOW_GAIN VDD VSS

* BIAS
xbias ib_lna ib_mix ib_loi ib_loq ib_ifi ib_ifq BIAS_EN RF_EN rf_enb VDD VSS venmix_bias
xcgbias ib_mix cg vbp VDD VSS venmix_cgbias

* RF PATH
xlna RFIN lna_out ib_lna LOW_GAIN VDD VSS venmix_lna
xbalun lna_out rfp rfn VSS venmix_balun

* I PATH
xcorei rfp rfn lopi loni ifpi ifni cg vbp VDD VSS venmix_mixer_core
xloadi ifpi ifni VDD venmix_mixer_load
xifbufi ifpi ifni IFOUTIP IFOUTIN ib_ifi VDD VSS venmix_ifbuf

* Q PATH
xcoreq rfp rfn lopq lonq ifpq ifnq cg vbp VDD VSS venmix_mixer_core
xloadq ifpq ifnq VDD venmix_mixer_load
xifbufq ifpq ifnq IFOUTQP IFOUTQN ib_ifq VDD VSS venmix_ifbuf

* LO PATH
xpoly LOINP LOINN lpi lpq lni lnq VSS venmix_lopoly
xlobufi lpi lni lopi loni ib_loi rf_enb VDD VSS venmix_lobuf
xlobufq lpq lnq lopq lonq ib_loq rf_enb VDD VSS venmix_lobuf

* WIRE LOAD ESTIMATES
* Parasitic estimates, not designed parts, so they are plain capacitors. About
* 0.1 fF/um for a met3 or met4 run over field, at the planned floorplan's lengths.
* The cores, the polyphase and the LO buffers are drawn and extracted, so their
* port nets keep only the runs outside them. I and Q are placed mirrored about the
* balun outputs, so each pair of nets gets the same estimate. The polyphase sits
* between the two buffers, each buffer's input plates within 30 um of the edge
* where its pair of phases leaves, and each buffer's outputs within 60 um of its
* core's LO ports.
cw_lna_out lna_out VSS 30f
cw_rfp rfp VSS 30f
cw_rfn rfn VSS 30f
cw_cg cg VSS 20f
cw_vbp vbp VSS 20f
cw_lopi lopi VSS 6f
cw_loni loni VSS 6f
cw_lopq lopq VSS 6f
cw_lonq lonq VSS 6f
cw_lpi lpi VSS 3f
cw_lni lni VSS 3f
cw_lpq lpq VSS 3f
cw_lnq lnq VSS 3f
cw_ifpi ifpi VSS 8f
cw_ifni ifni VSS 8f
cw_ifpq ifpq VSS 8f
cw_ifnq ifnq VSS 8f
cw_ifoutip IFOUTIP VSS 20f
cw_ifoutin IFOUTIN VSS 20f
cw_ifoutqp IFOUTQP VSS 20f
cw_ifoutqn IFOUTQN VSS 20f
.ends venmix
