.subckt core A_IN OUT VBN VDD VSS
X0 xline1_s1n VBN VSS VSS sg13_lv_nmos ad=0.19q pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X1 VSS VBN xline1_s1n VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
.ends core
