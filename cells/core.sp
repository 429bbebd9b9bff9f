.subckt core A_IN TX_EN RING_EN VBN VBP PD RING OUTP OUTN VDD VSS

* arm latch
xarm A_IN TX_EN arm VDD VSS arm_latch

* delay lines; line 2 idles while the ring runs
xline1 A_IN arm b RING_EN b tap1 VBN VBP VDD VSS delay_line
xline2 b TX_EN VSS VSS c tap2 VBN VBP VDD VSS delay_line

* ring tap
xring b RING VDD VSS ring_buf

* dummy loads on c, matching what b drives besides the glitch generator
xdsel c VDD c VSS dummy_tap VDD VSS delay_select
xdring c dummy_ring VDD VSS ring_buf

* glitch generator and bridge
xglitch tap1 b tap2 c TX_EN p n VDD VSS glitch_gen
xbridge p n PD OUTP OUTN VDD VSS hbridge

.ends core
