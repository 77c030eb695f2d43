* An island PMOS with its gate on VDD, which the VDDL island cannot reach
.subckt tie_island_vdd A X VDD VDDL VSS
XMPI X VDD VDDL VDDL sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMNI X A VSS VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
.ends
