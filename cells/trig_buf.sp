.subckt trig_buf TRIG A_IN VDD VSS
xn1 stage1 TRIG VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ light load on the 50 ohm pin
xp1 stage1 TRIG VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ threshold near mid-rail
xn2 A_IN stage1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ drives select and latch
xp2 A_IN stage1 VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=2 $ drives select and latch

* wire loads (estimate)
cw_TRIG TRIG VSS 2f
cw_stage1 stage1 VSS 0.5f
cw_A_IN A_IN VSS 1f
.ends trig_buf
