.subckt delay_select IN ARM FB SEL TAP VDD VSS

* armed input
xnan1 armd IN nn VSS sg13_lv_nmos w=3.2u l=0.13u ng=4 $ two-stack, gives armd the edge of FB
xnan2 nn ARM VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=4
xnap1 armd IN VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=4
xnap2 armd ARM VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=4

* select inverse
xsbn selb SEL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the enables
xsbp selb SEL VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the enables

* tap: two clocked inverters, TAP = SEL ? !FB : IN & ARM
* the data devices sit at TAP and the enables at the rails, so the stack nodes stay at the rail
* while the select holds and only TAP moves. Both branches are alike, so the trigger edge at TAP
* has the ring's slope.
xfbp1 fbp selb VDD VDD sg13_lv_pmos w=18u l=0.2u ng=6 $ static enable, off at power-down: long, leaks less
xfbp2 TAP FB fbp VDD sg13_lv_pmos w=6u l=0.13u ng=3 $ ring data, near a fan-out of one
xfbn2 TAP FB fbn VSS sg13_lv_nmos w=3u l=0.13u ng=3 $ ring data, near a fan-out of one
xfbn1 fbn SEL VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ static enable, twice the data device
xarp1 arp SEL VDD VDD sg13_lv_pmos w=18u l=0.2u ng=6 $ static enable, as the ring branch
xarp2 TAP armd arp VDD sg13_lv_pmos w=6u l=0.13u ng=3 $ trigger data, as the ring branch
xarn2 TAP armd arn VSS sg13_lv_nmos w=3u l=0.13u ng=3 $ trigger data, as the ring branch
xarn1 arn selb VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ static enable, as the ring branch

* wire loads, from the extracted core
cw_IN IN VSS 6f
cw_ARM ARM VSS 5f
cw_FB FB VSS 2f
cw_SEL SEL VSS 5f
cw_selb selb VSS 9f
cw_armd armd VSS 11f
cw_nn nn VSS 3f
cw_fbp fbp VSS 3f
cw_fbn fbn VSS 3f
cw_arp arp VSS 3f
cw_arn arn VSS 3f
cw_TAP TAP VSS 20f
.ends delay_select
