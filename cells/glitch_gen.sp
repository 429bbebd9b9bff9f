.subckt glitch_gen A B B2 C TX_EN P N VDD VSS
* the lobe is !(!(lead & TX_EN) | trail), one stage longer on the leading side. A strong
* nor pull-up against a weak pull-down balances it, so the pulse width equals the input
* offset at every corner. The nor pull-down width (xn4) trims the balance.
* P and N are identical chains, so A loads like B2 and B like C.

* positive lobe: nand of leading edge and enable
xn1p pos_start_n A pos_mid VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 $ leading input on top
xn2p pos_mid TX_EN VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 $ static enable below
xp1p pos_start_n A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ pull-up not timed
xp2p pos_start_n TX_EN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ pull-up not timed

* positive lobe: nor with the trailing edge
xp3p pos_lobe pos_start_n pos_pn VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ fast rise sets start
xp4p pos_pn B VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ series with start
xn3p pos_lobe pos_start_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clears when disabled
xn4p pos_lobe B VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 $ sets width error

* positive lobe: output buffer
xn5p pos_lobe_n pos_lobe VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ light load on lobe
xp5p pos_lobe_n pos_lobe VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 $ light load on lobe
xn6p P pos_lobe_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives predriver
xp6p P pos_lobe_n VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ drives predriver

* negative lobe: nand of leading edge and enable
xn1n neg_start_n B2 neg_mid VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 $ leading input on top
xn2n neg_mid TX_EN VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 $ static enable below
xp1n neg_start_n B2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ pull-up not timed
xp2n neg_start_n TX_EN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ pull-up not timed

* negative lobe: nor with the trailing edge
xp3n neg_lobe neg_start_n neg_pn VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ fast rise sets start
xp4n neg_pn C VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ series with start
xn3n neg_lobe neg_start_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clears when disabled
xn4n neg_lobe C VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 $ sets width error

* negative lobe: output buffer
xn5n neg_lobe_n neg_lobe VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ light load on lobe
xp5n neg_lobe_n neg_lobe VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 $ light load on lobe
xn6n N neg_lobe_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives predriver
xp6n N neg_lobe_n VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ drives predriver

* wire loads, from the extracted core
cw_A A VSS 1f
cw_B B VSS 1f
cw_B2 B2 VSS 1f
cw_C C VSS 1f
cw_TX_EN TX_EN VSS 8f
cw_pos_start_n pos_start_n VSS 8f
cw_pos_mid pos_mid VSS 3f
cw_pos_pn pos_pn VSS 3f
cw_pos_lobe pos_lobe VSS 8f
cw_pos_lobe_n pos_lobe_n VSS 5f
cw_neg_start_n neg_start_n VSS 8f
cw_neg_mid neg_mid VSS 3f
cw_neg_pn neg_pn VSS 3f
cw_neg_lobe neg_lobe VSS 8f
cw_neg_lobe_n neg_lobe_n VSS 5f
cw_P P VSS 14f
cw_N N VSS 14f
.ends glitch_gen
