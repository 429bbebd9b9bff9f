.subckt dummy_select IN VDD VSS
* gate-only copies of what b drives besides the glitch generator and the ring tap: the ring data
* pair of line 1's select and the input inverter of the gap stage. Each channel sits at its own
* rail, so only the pmos gates leak at power-down.
xringp VDD IN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 $ as the select's ring data pmos
xringn VSS IN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3 $ as the select's ring data nmos
xgapp VDD IN VDD VDD sg13_lv_pmos w=4.2u l=0.13u ng=2 $ as the gap stage's input pmos
xgapn VSS IN VSS VSS sg13_lv_nmos w=2.2u l=0.13u ng=1 $ as the gap stage's input nmos

* wire loads (estimate)
cw_IN IN VSS 2f
.ends dummy_select
