.subckt hbridge P N PD OUTP OUTN VDDO VSSO VSS
* The bridge runs on VDDO and VSSO. Its nmos bodies sit in the common substrate, which only VSS
* ties, because Magic joins every net that taps the substrate into one and the compare then
* shorts VSSO to VSS; the bodies therefore take VSS and no nmos source here is on it.

* power-down inverse
xpdbn pdb PD VSSO VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum
xpdbp pdb PD VDDO VDDO sg13_lv_pmos w=2u l=0.3u ng=1 $ long, off at pd

* sleep devices
* every predriver device that is off at power-down has its source on a cut rail (vddp, vssp),
* so its gate ends up reverse biased, and the output nmos share a footer for the same reason.
* The rails' decoupling supplies the predriver edges, so the header can be long and leak little.
xhdr vddp PD VDDO VDDO sg13_lv_pmos w=40u l=0.3u ng=8 $ long, refills vddp between edges
xftr vssp pdb VSSO VSS sg13_lv_nmos w=16u l=0.13u ng=8 $ refills vssp between edges
xfto foot pdb VSSO VSS sg13_lv_nmos w=130u l=0.13u ng=65 $ 5x an output nmos
xdcp VSSO vddp VSSO VSS sg13_lv_nmos w=100u l=5u ng=20 $ about 5 pf, supplies the predriver edges
xdcs VDDO vssp VDDO VDDO sg13_lv_pmos w=120u l=5u ng=24 $ about 6 pf

* leg p: input gate and taper
xenpa en_p P enm_p VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ small p load
xenpb enm_p pdb VSSO VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked pair
xenpc en_p P VDDO VDDO sg13_lv_pmos w=1u l=0.13u ng=1 $ rises as fast as the stack falls
xenpd en_p pdb VDDO VDDO sg13_lv_pmos w=0.6u l=0.13u ng=1 $ static input
xb1pn buf1_p en_p VSSO VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ taper, falls as fast as it rises
xb1pp buf1_p en_p vddp VDDO sg13_lv_pmos w=2u l=0.13u ng=1 $ taper
xb2pn buf2_p buf1_p vssp VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 $ taper
xb2pp buf2_p buf1_p VDDO VDDO sg13_lv_pmos w=4u l=0.13u ng=2 $ taper, rises as fast as it falls

* leg p: skewed split, fast rise and slow fall
xdrpn drv_p buf2_p VSSO VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ sets width balance
xdrpp drv_p buf2_p vddp VDDO sg13_lv_pmos w=8u l=0.13u ng=4 $ fast rise

* leg p: gate drivers, nmos off before pmos on and the reverse
xgppn gp_p drv_p vssp VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ late pmos on
xgppp gp_p drv_p VDDO VDDO sg13_lv_pmos w=12u l=0.13u ng=6 $ early pmos off
xgnpa gn_p drv_p VSSO VSS sg13_lv_nmos w=13u l=0.13u ng=5 $ early nmos off
xgnpb gn_p PD VSSO VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ hold off at pd
xgnpc gn_p drv_p gnm_p VDDO sg13_lv_pmos w=10.4u l=0.13u ng=4 $ late nmos on
xgnpd gnm_p PD vddp VDDO sg13_lv_pmos w=10.4u l=0.13u ng=4 $ cut at pd

* leg p: output pair
xoutpp OUTP gp_p VDDO VDDO sg13_lv_pmos w=32u l=0.13u ng=16 $ 150 ohm pair at typ
xoutpn OUTP gn_p foot VSS sg13_lv_nmos w=26u l=0.13u ng=13 $ 150 ohm pair at typ, footer included

* leg n: input gate and taper
xenna en_n N enm_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ small n load
xennb enm_n pdb VSSO VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked pair
xennc en_n N VDDO VDDO sg13_lv_pmos w=1u l=0.13u ng=1 $ rises as fast as the stack falls
xennd en_n pdb VDDO VDDO sg13_lv_pmos w=0.6u l=0.13u ng=1 $ static input
xb1nn buf1_n en_n VSSO VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ taper, falls as fast as it rises
xb1np buf1_n en_n vddp VDDO sg13_lv_pmos w=2u l=0.13u ng=1 $ taper
xb2nn buf2_n buf1_n vssp VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 $ taper
xb2np buf2_n buf1_n VDDO VDDO sg13_lv_pmos w=4u l=0.13u ng=2 $ taper, rises as fast as it falls

* leg n: skewed split, fast rise and slow fall
xdrnn drv_n buf2_n VSSO VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ sets width balance
xdrnp drv_n buf2_n vddp VDDO sg13_lv_pmos w=8u l=0.13u ng=4 $ fast rise

* leg n: gate drivers, nmos off before pmos on and the reverse
xgpnn gp_n drv_n vssp VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ late pmos on
xgpnp gp_n drv_n VDDO VDDO sg13_lv_pmos w=12u l=0.13u ng=6 $ early pmos off
xgnna gn_n drv_n VSSO VSS sg13_lv_nmos w=13u l=0.13u ng=5 $ early nmos off
xgnnb gn_n PD VSSO VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ hold off at pd
xgnnc gn_n drv_n gnm_n VDDO sg13_lv_pmos w=10.4u l=0.13u ng=4 $ late nmos on
xgnnd gnm_n PD vddp VDDO sg13_lv_pmos w=10.4u l=0.13u ng=4 $ cut at pd

* leg n: output pair
xoutnp OUTN gp_n VDDO VDDO sg13_lv_pmos w=32u l=0.13u ng=16 $ 150 ohm pair at typ
xoutnn OUTN gn_n foot VSS sg13_lv_nmos w=26u l=0.13u ng=13 $ 150 ohm pair at typ, footer included

* wire loads, from the extracted core
cw_P P VSS 1f
cw_N N VSS 1f
cw_PD PD VSS 28f
cw_pdb pdb VSS 33f
cw_vddp vddp VSS 151f
cw_vssp vssp VSS 164f
cw_foot foot VSS 37f
cw_en_p en_p VSS 8f
cw_enm_p enm_p VSS 2f
cw_buf1_p buf1_p VSS 8f
cw_buf2_p buf2_p VSS 9f
cw_drv_p drv_p VSS 14f
cw_gnm_p gnm_p VSS 7f
cw_gp_p gp_p VSS 13f
cw_gn_p gn_p VSS 12f
cw_en_n en_n VSS 8f
cw_enm_n enm_n VSS 2f
cw_buf1_n buf1_n VSS 8f
cw_buf2_n buf2_n VSS 9f
cw_drv_n drv_n VSS 14f
cw_gnm_n gnm_n VSS 7f
cw_gp_n gp_n VSS 13f
cw_gn_n gn_n VSS 13f
cw_OUTP OUTP VSS 11f
cw_OUTN OUTN VSS 11f
.ends hbridge
