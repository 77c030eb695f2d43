* An input inverter on VDDL, with VDDL left off the .subckt line
.subckt supply_not_port A X VDD VSS
XMPI X A VDDL VDDL sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMNI X A VSS VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
.ends
