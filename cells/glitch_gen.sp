.subckt glitch_gen A B B2 C EN PD P N VDD VSS
* A and B2 are the inputs of the two lines, ahead of their selects. Each lobe starts at a copy of
* its line's armed nand and ends at the line output through a balanced nor, so a lobe spans the
* select and the line as the ring's half period does. EN is the arm latch, which is low whenever
* TX_EN is, so a trigger that finds the macro unarmed starts no lobe.
* P and N are identical chains, so A loads like B2 and B like C.

* cut rail
* Only the nor's pull-up and the output pmos, which are off at power-down, sit on vddg. The
* nand and the inner inverter stay on VDD, so the off pmos see their gates above their sources
* and the output nmos hold P and N low while vddg is down. The decoupling supplies the start
* edge of both lobes, so the header can be long.
xhdr vddg PD VDD VDD sg13_lv_pmos w=10u l=0.3u ng=2 $ long, leaks about 5 na at fast_hot
xdcn VSS vddg VSS VSS sg13_lv_nmos w=50u l=5u ng=10 $ about 2.5 pf each, 5 pf as the bridge's rails
xdcp vddg VSS vddg VDD sg13_lv_pmos w=50u l=5u ng=10 $ inverted, shares the width with xdcn

* positive lobe: copy of line 1's armed nand
xn1p pos_start_n A pos_mid VSS sg13_lv_nmos w=3.2u l=0.13u ng=4 $ as the select's nand
xn2p pos_mid EN VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=4 $ as the select's nand
xp1p pos_start_n A VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=4 $ as the select's nand
xp2p pos_start_n EN VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=4 $ as the select's nand

* positive lobe: nor with the trailing edge
xp3p pos_lobe pos_start_n pos_pn VDD sg13_lv_pmos w=6u l=0.13u ng=3 $ start input of the nor
xp4p pos_pn B vddg VDD sg13_lv_pmos w=6u l=0.13u ng=3 $ series with start
xn3p pos_lobe pos_start_n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3 $ loads the nand as the tap branch does
xn4p pos_lobe B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ fall against the series rise, sets width error

* positive lobe: output buffer
xn5p pos_lobe_n pos_lobe VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ light load on lobe
xp5p pos_lobe_n pos_lobe VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 $ light load on lobe
xn6p P pos_lobe_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives predriver
xp6p P pos_lobe_n vddg VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ drives predriver

* negative lobe: copy of line 2's armed nand
xn1n neg_start_n B2 neg_mid VSS sg13_lv_nmos w=3.2u l=0.13u ng=4 $ as the select's nand
xn2n neg_mid EN VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=4 $ as the select's nand
xp1n neg_start_n B2 VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=4 $ as the select's nand
xp2n neg_start_n EN VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=4 $ as the select's nand

* negative lobe: nor with the trailing edge
xp3n neg_lobe neg_start_n neg_pn VDD sg13_lv_pmos w=6u l=0.13u ng=3 $ start input of the nor
xp4n neg_pn C vddg VDD sg13_lv_pmos w=6u l=0.13u ng=3 $ series with start
xn3n neg_lobe neg_start_n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3 $ loads the nand as the tap branch does
xn4n neg_lobe C VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ fall against the series rise, sets width error

* negative lobe: output buffer
xn5n neg_lobe_n neg_lobe VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ light load on lobe
xp5n neg_lobe_n neg_lobe VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 $ light load on lobe
xn6n N neg_lobe_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives predriver
xp6n N neg_lobe_n vddg VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ drives predriver

* wire loads, from the extracted core; the start nets are routed as the select's armd
cw_A A VSS 1f
cw_B B VSS 1f
cw_B2 B2 VSS 1f
cw_C C VSS 1f
cw_EN EN VSS 8f
cw_PD PD VSS 10f
cw_vddg vddg VSS 40f
cw_pos_start_n pos_start_n VSS 11f
cw_pos_mid pos_mid VSS 3f
cw_pos_pn pos_pn VSS 3f
cw_pos_lobe pos_lobe VSS 8f
cw_pos_lobe_n pos_lobe_n VSS 5f
cw_neg_start_n neg_start_n VSS 11f
cw_neg_mid neg_mid VSS 3f
cw_neg_pn neg_pn VSS 3f
cw_neg_lobe neg_lobe VSS 8f
cw_neg_lobe_n neg_lobe_n VSS 5f
cw_P P VSS 14f
cw_N N VSS 14f
.ends glitch_gen
