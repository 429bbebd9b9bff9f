.subckt ring_buf IN OUT VDD VSS
xn1 mid IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ minimum load on line
xp1 mid IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum load on line
xn2 OUT mid VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ drives route to logic
xp2 OUT mid VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 $ drives route to logic

* wire loads, from the extracted core
cw_IN IN VSS 1f
cw_mid mid VSS 4f
cw_OUT OUT VSS 3f
.ends ring_buf
