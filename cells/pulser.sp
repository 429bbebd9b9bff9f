.subckt transmitter TRIG PD IREF CODE4 CODE3 CODE2 CODE1 CODE0 RING_EN TX_EN RING OUTP OUTN
+ VDD VSS VDDO VSSO
xtrig TRIG a_in VDD VSS trig_buf
xbias IREF CODE4 CODE3 CODE2 CODE1 CODE0 PD vbn vbp VDD VSS bias_bank
xcore a_in TX_EN RING_EN vbn vbp PD RING OUTP OUTN VDD VSS VDDO VSSO core
xdecap VDD VSS VDDO VSSO decap

* wire loads (estimate)
cw_a_in a_in VSS 10f
cw_vbn vbn VSS 30f
cw_vbp vbp VSS 30f
.ends transmitter

* the macro: the switched trim logic sits outside, on VDD_SW behind logic_power's header
.subckt pulser TRIG PD RST_N CLK IREF OUTP OUTN READY TRIM_OK VDD VSS VDDO VSSO
+ VDD_SW CLK_SW RST_SW_N RING
+ SW_CODE4 SW_CODE3 SW_CODE2 SW_CODE1 SW_CODE0 SW_RING_EN SW_TX_EN SW_READY SW_TRIM_OK
xlogic CLK RST_N PD CLK_SW RST_SW_N VDD_SW
+ SW_CODE4 SW_CODE3 SW_CODE2 SW_CODE1 SW_CODE0 SW_RING_EN SW_TX_EN SW_READY SW_TRIM_OK
+ code4 code3 code2 code1 code0 ring_en tx_en READY TRIM_OK VDD VSS logic_power
xtx TRIG PD IREF code4 code3 code2 code1 code0 ring_en tx_en RING OUTP OUTN VDD VSS VDDO VSSO
+ transmitter

* wire loads (estimate)
cw_code4 code4 VSS 5f
cw_code3 code3 VSS 5f
cw_code2 code2 VSS 5f
cw_code1 code1 VSS 5f
cw_code0 code0 VSS 5f
cw_ring_en ring_en VSS 5f
cw_tx_en tx_en VSS 5f
.ends pulser
