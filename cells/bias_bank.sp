.subckt bias_bank IREF CODE4 CODE3 CODE2 CODE1 CODE0 PD VBN VBP VDD VSS

* power-down inverter
xpdn pdb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpdp pdb PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* reference input
* power-down lets the pin rise to VDD and the switch's leakage flows into IREF; an off sg13_lv
* nmos leaks least at minimum length, and nothing is stacked under it, so it keeps gate drive
* at 1.08 V
xinsw IREF pdb mid VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ 0.43 v at slow_cold, 1.5 na open at fast_hot
xref mid mid VSS VSS sg13_lv_nmos w=9u l=4u ng=30 $ fingers of iref/30, two to a unit, sets the unit
xoffmid mid PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* fixed leg
* the cascodes, gated from VBN, hold every leg drain near the drain voltage of the reference
* diode, because even at 4 um the leg current follows its drain voltage and VBP moves widely
* a unit is two leg fingers, which keeps the legs' current density and drain headroom, and one
* cascode finger, because the cascode gates sit at VDD in power-down and leak there
xlegf lf mid VSS VSS sg13_lv_nmos w=3.6u l=4u ng=12 $ 6 units, codes 2 to 29 span 8 to 35
xcasf cf VBN lf VSS sg13_lv_nmos w=1.8u l=0.5u ng=6 $ weak inversion cascode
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
* each diode is five segments in series of the starver's own 1u/0.5u finger (two fingers a
* segment in the pmos), so the mirror stays 40 with 25 times the gate area of a single diode, and
* the width and length effects follow the starvers over the corners. a single long diode moved
* its mirror by up to half over the corners
xpswr psr PD VDD VDD sg13_lv_pmos w=8u l=1u ng=1 $ holds VDD when open
xpref1 VBP VBP pr1 VDD sg13_lv_pmos w=2u l=0.5u ng=2 $ two starver fingers, five in series
xpref2 pr1 VBP pr2 VDD sg13_lv_pmos w=2u l=0.5u ng=2
xpref3 pr2 VBP pr3 VDD sg13_lv_pmos w=2u l=0.5u ng=2
xpref4 pr3 VBP pr4 VDD sg13_lv_pmos w=2u l=0.5u ng=2
xpref5 pr4 VBP psr VDD sg13_lv_pmos w=2u l=0.5u ng=2
xpswc psc PD VDD VDD sg13_lv_pmos w=8u l=1u ng=1 $ same as reference switch
xpcopy1 VBN VBP pc1 VDD sg13_lv_pmos w=2u l=0.5u ng=2 $ same as pmos reference
xpcopy2 pc1 VBP pc2 VDD sg13_lv_pmos w=2u l=0.5u ng=2
xpcopy3 pc2 VBP pc3 VDD sg13_lv_pmos w=2u l=0.5u ng=2
xpcopy4 pc3 VBP pc4 VDD sg13_lv_pmos w=2u l=0.5u ng=2
xpcopy5 pc4 VBP psc VDD sg13_lv_pmos w=2u l=0.5u ng=2
xnref1 VBN VBN nr1 VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ one starver finger, five in series
xnref2 nr1 VBN nr2 VSS sg13_lv_nmos w=1u l=0.5u ng=1
xnref3 nr2 VBN nr3 VSS sg13_lv_nmos w=1u l=0.5u ng=1
xnref4 nr3 VBN nr4 VSS sg13_lv_nmos w=1u l=0.5u ng=1
xnref5 nr4 VBN nsr VSS sg13_lv_nmos w=1u l=0.5u ng=1
xnswr nsr pdb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ an off sg13_lv nmos leaks least at minimum length

* power-down clamps
xclampn VBN pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xclampp VBP PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* decoupling
* kit mim capacitors, which do not leak at power-down. both sit on VSS, because with VBP's on VDD
* the supply ramp of the pulser bench stopped with too small a time step at slow_cold
xdcn VBN VSS cap_cmim w=25.8u l=25.8u $ 1.0 pf
xdcp VBP VSS cap_cmim w=25.8u l=25.8u $ 1.0 pf, 1.5 pf took 12.2 cycles to settle at slow_hot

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
cw_pr1 pr1 VSS 0.5f
cw_pr2 pr2 VSS 0.5f
cw_pr3 pr3 VSS 0.5f
cw_pr4 pr4 VSS 0.5f
cw_pc1 pc1 VSS 0.5f
cw_pc2 pc2 VSS 0.5f
cw_pc3 pc3 VSS 0.5f
cw_pc4 pc4 VSS 0.5f
cw_nr1 nr1 VSS 0.5f
cw_nr2 nr2 VSS 0.5f
cw_nr3 nr3 VSS 0.5f
cw_nr4 nr4 VSS 0.5f
cw_VBN VBN VSS 20f
cw_VBP VBP VSS 20f
.ends bias_bank
