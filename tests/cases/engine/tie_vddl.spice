* An input inverter on VDDL with a leaker on its output whose gate is on VDDL
.subckt tie_vddl A X VDD VDDL VSS
XPI X A VDDL VDDL sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XNI X A VSS VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
XPL X VDDL VDDL VDDL sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ends
