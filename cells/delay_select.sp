.subckt delay_select IN ARM FB SEL TAP VDD VSS

* armed input
xnan1 armd IN nn VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ two-stack
xnan2 nn ARM VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xnap1 armd IN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
xnap2 armd ARM VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1

* select inverse
xsbn selb SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xsbp selb SEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* and-or-invert: TAP = SEL ? !FB : IN & ARM
xaon1 TAP SEL an1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ two-stack
xaon2 an1 FB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xaon3 TAP selb an2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xaon4 an2 armd VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xaop1 ap SEL VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ two-stack
xaop2 ap FB VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
xaop3 TAP selb ap VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
xaop4 TAP armd ap VDD sg13_lv_pmos w=1.6u l=0.13u ng=1

* wire loads (estimate)
cw_IN IN VSS 2f
cw_ARM ARM VSS 2f
cw_FB FB VSS 2f
cw_SEL SEL VSS 2f
cw_selb selb VSS 0.5f
cw_armd armd VSS 0.5f
cw_nn nn VSS 0.2f
cw_an1 an1 VSS 0.2f
cw_an2 an2 VSS 0.2f
cw_ap ap VSS 0.3f
cw_TAP TAP VSS 2f
.ends delay_select
