.subckt trig_buf TRIG A_IN VDD VSS
* a 2 ns trigger edge leaves about 70 ps at the output of a two-stage buffer
* however it is sized, so two more stages square it
xn1 stage1 TRIG VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ steep first stage
xp1 stage1 TRIG VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ threshold near mid-rail
xn2 stage2 stage1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ light load on stage1
xp2 stage2 stage1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ light load on stage1
xn3 stage3 stage2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ squares the edge
xp3 stage3 stage2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ squares the edge
xn4 A_IN stage3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives select and latch
xp4 A_IN stage3 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ drives select and latch

* wire loads (estimate)
cw_TRIG TRIG VSS 2f
cw_stage1 stage1 VSS 0.5f
cw_stage2 stage2 VSS 0.5f
cw_stage3 stage3 VSS 0.5f
cw_A_IN A_IN VSS 1f
.ends trig_buf
