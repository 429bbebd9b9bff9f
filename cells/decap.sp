.subckt decap VDD VSS VDDO VSSO
* kit MIM capacitors, which leak nothing at power-down, so each may sit across a rail that stays
* up; 1.5 fF/um2, 199,920 um2 in all

* VDD: the lines' and the glitch generator's edges
xvdd1 VDD VSS cap_cmim w=70u l=476u $ 50 pf each, about 3 mv of droop in a doublet
xvdd2 VDD VSS cap_cmim w=70u l=476u

* VDDO: the bridge's charge of about 7 pC a doublet
xvddo1 VDDO VSSO cap_cmim w=70u l=952u $ 100 pf each, about 15 mv of droop in a doublet
xvddo2 VDDO VSSO cap_cmim w=70u l=952u
.ends decap
