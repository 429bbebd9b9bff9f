.subckt arm_latch TRIG TX_EN ARM VDD VSS
* trigger inverter
xn1 trig_n TRIG VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ light load on trigger
xp1 trig_n TRIG VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ light load on trigger

* hold gate: hold_n = !(TX_EN & (trig_n | ARM))
xn2 hold_n TX_EN mid VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ series pair
xn3 mid trig_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ series pair
xn4 mid ARM VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ series pair
xp2 hold_n TX_EN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ fast disarm
xp3 hold_n trig_n pm VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 $ series pair
xp4 pm ARM VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 $ series pair

* output
xn5 ARM hold_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives select gate
xp5 ARM hold_n VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 $ drives select gate

* wire loads, from the extracted core
cw_TRIG TRIG VSS 2f
cw_TX_EN TX_EN VSS 2f
cw_trig_n trig_n VSS 8f
cw_hold_n hold_n VSS 9f
cw_mid mid VSS 4f
cw_pm pm VSS 2f
cw_ARM ARM VSS 5f
.ends arm_latch
