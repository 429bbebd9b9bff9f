.subckt delay_line IN ARM FB SEL OUT TAP VBN VBP VDD VSS

* input select
xsel IN ARM FB SEL TAP VDD VSS delay_select

* starved stages
* each starved node ramps to the threshold of a plain inverter, so the delay follows VDD over
* the current and not the switch threshold, and every edge takes one nmos and one pmos ramp
* the threshold inverter's gate and the switch drains make the node capacitance, large against
* the starver drain nodes that share their charge with it at every edge. wide switches pass the
* starver current early in their gate edge, and the wide threshold inverter moves its load soon
* after the ramp passes its trip point, so less of the delay stays fixed over the bias
xs1ps s1p VBP VDD VDD sg13_lv_pmos w=16u l=0.5u ng=16 $ 8 um2, mirror of 40
xs1p n1 TAP s1p VDD sg13_lv_pmos w=12u l=0.13u ng=6 $ passes up to 360 ua early in the tap edge
xs1n n1 TAP s1n VSS sg13_lv_nmos w=6u l=0.13u ng=6 $ passes up to 360 ua early in the tap edge
xs1ns s1n VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=8 $ 4 um2, mirror of 40

* threshold pair
xt1n t1 n1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=5 $ gate sets stage delay, fan-out near one
xt1p t1 n1 VDD VDD sg13_lv_pmos w=10u l=0.13u ng=5
xt2n m1 t1 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=9 $ drives stage switches and m1 wiring
xt2p m1 t1 VDD VDD sg13_lv_pmos w=18u l=0.13u ng=9

xs2ps s2p VBP VDD VDD sg13_lv_pmos w=16u l=0.5u ng=16 $ 8 um2, mirror of 40
xs2p n2 m1 s2p VDD sg13_lv_pmos w=12u l=0.13u ng=6 $ same as first stage, so the nodes match
xs2n n2 m1 s2n VSS sg13_lv_nmos w=6u l=0.13u ng=6 $ same as first stage
xs2ns s2n VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=8 $ 4 um2, mirror of 40

* sharpening pair, same threshold as the pair above
xq1n q1 n2 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=5 $ same as the threshold inverter above
xq1p q1 n2 VDD VDD sg13_lv_pmos w=10u l=0.13u ng=5
xq2n OUT q1 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=9 $ drives the select, glitch inputs and wiring
xq2p OUT q1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6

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
