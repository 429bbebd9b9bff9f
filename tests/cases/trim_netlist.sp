.subckt trim_ctrl CLK RST_N RING CODE4 CODE3 CODE2 CODE1 CODE0 RING_EN TX_EN READY TRIM_OK VDD VSS
Xgate_latch gate_gclk CLK net1 VDD VSS sg13g2_lgcp_1
XCODE_3___DFF_ CODE3 CODE_3___DFF__Q_N_open gate_gclk RING RST_N VDD VSS sg13g2_dfrbp_1
X_101_ net1 CODE3 VDD VSS sg13g2_inv_1
Xoutput1 CODE4 net1 VDD VSS sg13g2_buf_1
Xoutput2 CODE2 net1 VDD VSS sg13g2_buf_1
Xoutput3 CODE1 net1 VDD VSS sg13g2_buf_1
Xoutput4 CODE0 net1 VDD VSS sg13g2_buf_1
Xoutput5 RING_EN net1 VDD VSS sg13g2_buf_1
Xtie TX_EN VDD VSS sg13g2_tielo
Xtie2 READY VDD VSS sg13g2_tiehi
X_102_ TRIM_OK RING VDD VDD VSS sg13g2_and2_1
XFILLER_0_0 VDD VSS sg13g2_fill_2
.ends trim_ctrl
