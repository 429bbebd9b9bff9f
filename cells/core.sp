.subckt core A_IN TX_EN RING_EN VBN VBP PD RING OUTP OUTN VDD VSS VDDO VSSO

* arm latch
xarm A_IN TX_EN arm VDD VSS arm_latch

* delay lines; line 2 idles while the ring runs
xline1 A_IN arm b RING_EN b tap1 VBN VBP VDD VSS delay_line
xline2 b_gap TX_EN VSS VSS c tap2 VBN VBP VDD VSS delay_line

* gap stage ahead of line 2
* the negative lobe starts at line 2's input, so two inverters there keep P low before N rises
xgn1 b_gap_n b VSS VSS sg13_lv_nmos w=2.2u l=0.13u ng=1 $ loads B as the nand it replaces
xgp1 b_gap_n b VDD VDD sg13_lv_pmos w=4.2u l=0.13u ng=2 $ loads B as the nand it replaces
xgn2 b_gap b_gap_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ drives two armed nands
xgp2 b_gap b_gap_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ drives two armed nands

* ring tap
xring b RING VDD VSS ring_buf

* dummy loads on c, matching what b drives besides the glitch generator
xdsel c VDD VSS dummy_select
xdring c dummy_ring VDD VSS ring_buf

* glitch generator and bridge
xglitch A_IN b b_gap c arm PD p n VDD VSS glitch_gen
xbridge p n PD OUTP OUTN VDDO VSSO VSS hbridge

* wire loads (estimate)
cw_b_gap_n b_gap_n VSS 3f
cw_b_gap b_gap VSS 8f

.ends core
