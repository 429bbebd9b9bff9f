.subckt delay_line IN ARM FB SEL OUT TAP VBN VBP VDD VSS

* input select
xsel IN ARM FB SEL TAP VDD VSS delay_select

* starved stages
* each starved node ramps to the threshold of a plain inverter, so the delay follows VDD over
* the current and not the switch threshold, and every edge takes one nmos and one pmos ramp
* the node capacitance is large against the starver drain nodes, which share their charge with
* the output at every switching edge
xs1ps s1p VBP VDD VDD sg13_lv_pmos w=16u l=0.5u ng=16 $ 8 um2, mirror of 40
xs1p n1 TAP s1p VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ small drop at 200 ua
xs1n n1 TAP s1n VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ small drop at 200 ua
xs1ns s1n VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=8 $ 4 um2, mirror of 40
xc1n VSS n1 VSS VSS sg13_lv_nmos w=1.1u l=0.5u ng=1 $ sets stage delay
xc1p VDD n1 VDD VDD sg13_lv_pmos w=1.1u l=0.5u ng=1 $ sets stage delay

* threshold pair
xt1n t1 n1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ short crossing of slow ramp
xt1p t1 n1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xt2n m1 t1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3 $ drives stage switches and m1 wiring
xt2p m1 t1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3

xs2ps s2p VBP VDD VDD sg13_lv_pmos w=16u l=0.5u ng=16 $ 8 um2, mirror of 40
xs2p n2 m1 s2p VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ small drop at 200 ua
xs2n n2 m1 s2n VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ small drop at 200 ua
xs2ns s2n VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=8 $ 4 um2, mirror of 40
xc2n VSS n2 VSS VSS sg13_lv_nmos w=1.1u l=0.5u ng=1 $ sets stage delay
xc2p VDD n2 VDD VDD sg13_lv_pmos w=1.1u l=0.5u ng=1 $ sets stage delay

* sharpening pair, same threshold as the pair above
xq1n q1 n2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ short crossing of slow ramp
xq1p q1 n2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xq2n OUT q1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=6 $ drives the select, glitch inputs and wiring
xq2p OUT q1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* wire loads, from the extracted core
cw_n1 n1 VSS 8f
cw_n2 n2 VSS 8f
cw_s1p s1p VSS 8f
cw_s1n s1n VSS 4f
cw_s2p s2p VSS 8f
cw_s2n s2n VSS 4f
cw_t1 t1 VSS 5f
cw_m1 m1 VSS 12f
cw_q1 q1 VSS 7f
cw_OUT OUT VSS 26f
cw_VBN VBN VSS 12f
cw_VBP VBP VSS 12f
.ends delay_line
