.subckt cell A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.19p pd 1.38u w=1u l=0.13u
.ends cell
