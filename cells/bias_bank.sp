.subckt bias_bank IREF CODE4 CODE3 CODE2 CODE1 CODE0 PD VBN VBP VDD VSS

* power-down inverter
xpdn pdb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpdp pdb PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* reference input
* the pin switch is longer than minimum because power-down lets the pin rise to VDD and its
* leakage flows into IREF; nothing is stacked under it, so it keeps gate drive at 1.08 V
xinsw IREF pdb mid VSS sg13_lv_nmos w=0.5u l=1u ng=1 $ under 10 na open at 85 c
xref mid mid VSS VSS sg13_lv_nmos w=12.3u l=4u ng=41 $ fingers of iref/41, two to a unit, sets the unit
xoffmid mid PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* fixed leg
* the cascodes, gated from VBN, hold every leg drain near the drain voltage of the reference
* diode, because even at 4 um the leg current follows its drain voltage and VBP moves widely
* a unit is two leg fingers, which keeps the legs' current density and drain headroom, and one
* cascode finger, because the cascode gates sit at VDD in power-down and leak there
xlegf lf mid VSS VSS sg13_lv_nmos w=7.2u l=4u ng=24 $ 12 units, codes 2 to 29 span 14 to 41
xcasf cf VBN lf VSS sg13_lv_nmos w=3.6u l=0.5u ng=12 $ weak inversion cascode
xswf VBP pdb cf VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matches code switches

* binary legs
xleg4 l4 mid VSS VSS sg13_lv_nmos w=9.6u l=4u ng=32 $ 16 units
xcas4 c4 VBN l4 VSS sg13_lv_nmos w=4.8u l=0.5u ng=16
xsw4 VBP CODE4 c4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xleg3 l3 mid VSS VSS sg13_lv_nmos w=4.8u l=4u ng=16 $ 8 units
xcas3 c3 VBN l3 VSS sg13_lv_nmos w=2.4u l=0.5u ng=8
xsw3 VBP CODE3 c3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xleg2 l2 mid VSS VSS sg13_lv_nmos w=2.4u l=4u ng=8 $ 4 units
xcas2 c2 VBN l2 VSS sg13_lv_nmos w=1.2u l=0.5u ng=4
xsw2 VBP CODE2 c2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xleg1 l1 mid VSS VSS sg13_lv_nmos w=1.2u l=4u ng=4 $ 2 units
xcas1 c1 VBN l1 VSS sg13_lv_nmos w=0.6u l=0.5u ng=2
xsw1 VBP CODE1 c1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xleg0 l0 mid VSS VSS sg13_lv_nmos w=0.6u l=4u ng=2 $ 1 unit
xcas0 c0 VBN l0 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
xsw0 VBP CODE0 c0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* pmos reference and copy into the nmos reference
* the diodes mirror 40 times into the starvers; with two reference fingers a unit the bank runs
* at more than twice the current of a one-finger unit, which halves the settling after a code
* step, and each unit feeds the starvers 2.4 times as much, which the faster line's lighter
* stages need (trim range, "Range of release 0.4")
xpswr psr PD VDD VDD sg13_lv_pmos w=8u l=1u ng=1 $ holds VDD when open
xpref VBP VBP psr VDD sg13_lv_pmos w=0.4u l=0.5u ng=1 $ pmos starver over 40
xpswc psc PD VDD VDD sg13_lv_pmos w=8u l=1u ng=1 $ same as reference switch
xpcopy VBN VBP psc VDD sg13_lv_pmos w=0.4u l=0.5u ng=1 $ same as pmos reference
xnref VBN VBN nsr VSS sg13_lv_nmos w=0.2u l=0.5u ng=1 $ nmos starver over 40
xnswr nsr pdb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ an off sg13_lv nmos leaks least at minimum length

* power-down clamps
xclampn VBN pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xclampp VBP PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* decoupling
* each capacitor sits on the rail that turns it off at power-down (VBN rises to VDD, VBP falls
* to VSS), so it carries no gate leakage then and needs no series switch in normal operation
xdcn1 VDD VBN VDD VDD sg13_lv_pmos w=5u l=5u ng=1 $ about 0.25 pf each
xdcn2 VDD VBN VDD VDD sg13_lv_pmos w=5u l=5u ng=1
xdcn3 VDD VBN VDD VDD sg13_lv_pmos w=5u l=5u ng=1
xdcn4 VDD VBN VDD VDD sg13_lv_pmos w=5u l=5u ng=1
xdcp1 VSS VBP VSS VSS sg13_lv_nmos w=5u l=5u ng=1 $ six, weakly inverted at 1.08 v
xdcp2 VSS VBP VSS VSS sg13_lv_nmos w=5u l=5u ng=1
xdcp3 VSS VBP VSS VSS sg13_lv_nmos w=5u l=5u ng=1
xdcp4 VSS VBP VSS VSS sg13_lv_nmos w=5u l=5u ng=1
xdcp5 VSS VBP VSS VSS sg13_lv_nmos w=5u l=5u ng=1
xdcp6 VSS VBP VSS VSS sg13_lv_nmos w=5u l=5u ng=1

* wire loads (estimate)
cw_IREF IREF VSS 10f
cw_PD PD VSS 3f
cw_pdb pdb VSS 3f
cw_CODE4 CODE4 VSS 4f
cw_CODE3 CODE3 VSS 4f
cw_CODE2 CODE2 VSS 4f
cw_CODE1 CODE1 VSS 4f
cw_CODE0 CODE0 VSS 4f
cw_mid mid VSS 4f
cw_lf lf VSS 0.5f
cw_l4 l4 VSS 0.5f
cw_l3 l3 VSS 0.5f
cw_l2 l2 VSS 0.5f
cw_l1 l1 VSS 0.5f
cw_l0 l0 VSS 0.5f
cw_cf cf VSS 0.5f
cw_c4 c4 VSS 0.5f
cw_c3 c3 VSS 0.5f
cw_c2 c2 VSS 0.5f
cw_c1 c1 VSS 0.5f
cw_c0 c0 VSS 0.5f
cw_psr psr VSS 0.5f
cw_psc psc VSS 0.5f
cw_nsr nsr VSS 0.5f
cw_VBN VBN VSS 20f
cw_VBP VBP VSS 20f
.ends bias_bank
