* two fingers of a line's starver, a line's inverter, two fingers of a driver, two of another block's starver and a dummy
.subckt core A_IN OUT VBN VDD VSS
X0 xline1_s1n VBN VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X1 VSS VBN xline1_s1n VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X2 xline2_n1 A_IN VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X3 OUT A_IN VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 VDD A_IN OUT VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X5 xline3_s1n VBN VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X6 xline3_s1n VBN VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X7 VSS VSS VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
C0 xline1_s1n VSS 1.2f
.ends core
