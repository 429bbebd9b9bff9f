* two fingers of a starver, one written source-first, a shorted dummy and a capacitor
.subckt cell A Y VBN VDD VSS
X0 VSS VBN s1n VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.6u w=1u l=0.5u pre_layout=0
X1 s1n VBN VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=1.4u w=1u l=0.5u pre_layout=0
X2 Y A s1n VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=2u l=0.13u pre_layout=0
X3 VDD VDD VDD VDD sg13_lv_pmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=0.5u pre_layout=0
X4 Y A VDD VDD sg13_lv_pmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=2u l=0.13u pre_layout=0
X5 Y A VDD VDD sg13_lv_pmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
C0 Y VSS 1.5f
.ends cell
