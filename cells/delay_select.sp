.subckt delay_select IN ARM FB SEL TAP VDD VSS

* armed input
xnan1 armd IN nn VSS sg13_lv_nmos w=1.6u l=0.13u ng=2 $ two-stack, drives the wide and-or-invert
xnan2 nn ARM VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=2
xnap1 armd IN VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2
xnap2 armd ARM VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2

* select inverse
xsbn selb SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xsbp selb SEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* and-or-invert: TAP = SEL ? !FB : IN & ARM
xaon1 TAP SEL an1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=3 $ two-stack, drives tap wiring, first stage and a lobe gate
xaon2 an1 FB VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=3
xaon3 TAP selb an2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=3
xaon4 an2 armd VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=3
xaop1 ap SEL VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=3 $ two-stack
xaop2 ap FB VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=3
xaop3 TAP selb ap VDD sg13_lv_pmos w=4.8u l=0.13u ng=3
xaop4 TAP armd ap VDD sg13_lv_pmos w=4.8u l=0.13u ng=3

* wire loads, from the extracted core
cw_IN IN VSS 6f
cw_ARM ARM VSS 5f
cw_FB FB VSS 2f
cw_SEL SEL VSS 5f
cw_selb selb VSS 9f
cw_armd armd VSS 11f
cw_nn nn VSS 3f
cw_an1 an1 VSS 3f
cw_an2 an2 VSS 3f
cw_ap ap VSS 6f
cw_TAP TAP VSS 20f
.ends delay_select
