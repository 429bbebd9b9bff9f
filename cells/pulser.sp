.subckt pulser TRIG PD IREF CODE4 CODE3 CODE2 CODE1 CODE0 RING_EN TX_EN RING OUTP OUTN VDD VSS
xtrig TRIG a_in VDD VSS trig_buf
xbias IREF CODE4 CODE3 CODE2 CODE1 CODE0 PD vbn vbp VDD VSS bias_bank
xcore a_in TX_EN RING_EN vbn vbp PD RING OUTP OUTN VDD VSS core

* wire loads (estimate)
cw_a_in a_in VSS 10f
cw_vbn vbn VSS 30f
cw_vbp vbp VSS 30f
.ends pulser
