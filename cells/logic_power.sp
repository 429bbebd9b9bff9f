.subckt logic_power CLK RST_N PD CLK_SW RST_SW_N VDD_SW
+ SW_CODE4 SW_CODE3 SW_CODE2 SW_CODE1 SW_CODE0 SW_RING_EN SW_TX_EN SW_READY SW_TRIM_OK
+ CODE4 CODE3 CODE2 CODE1 CODE0 RING_EN TX_EN READY TRIM_OK VDD VSS

* header of the switched domain, open while PD is high
xheader VDD_SW PD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ about 20 mV drop at the counter's peak

* clock entry: PD stops CLK at the first gate
xpd_n pd_n PD VDD VSS sg13g2_inv_1
xclock CLK_SW CLK pd_n VDD VSS sg13g2_and2_1

* reset synchronizer, held by PD or RST_N low
xreset reset_n RST_N pd_n VDD VSS sg13g2_and2_1
xsync1 sync1 sync1_n CLK_SW VDD reset_n VDD VSS sg13g2_dfrbp_1
xsync2 RST_SW_N sync2_n CLK_SW sync1 reset_n VDD VSS sg13g2_dfrbp_1

* isolation: every output low until the synchronizer releases the switched domain
xiso4 CODE4 SW_CODE4 RST_SW_N VDD VSS sg13g2_and2_1
xiso3 CODE3 SW_CODE3 RST_SW_N VDD VSS sg13g2_and2_1
xiso2 CODE2 SW_CODE2 RST_SW_N VDD VSS sg13g2_and2_1
xiso1 CODE1 SW_CODE1 RST_SW_N VDD VSS sg13g2_and2_1
xiso0 CODE0 SW_CODE0 RST_SW_N VDD VSS sg13g2_and2_1
xisoring RING_EN SW_RING_EN RST_SW_N VDD VSS sg13g2_and2_1
xisotx TX_EN SW_TX_EN RST_SW_N VDD VSS sg13g2_and2_1
xisoready READY SW_READY RST_SW_N VDD VSS sg13g2_and2_1
xisook TRIM_OK SW_TRIM_OK RST_SW_N VDD VSS sg13g2_and2_1
.ends logic_power
