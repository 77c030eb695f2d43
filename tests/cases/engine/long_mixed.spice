* An inverter whose pull-up is a long PMOS beside a short one, sharing VDD
.subckt long_mixed A X VDD VSS
XPL X A VDD VDD sg13_lv_pmos w=0.5u l=0.64u ng=1 m=1
XPS X A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XN X A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
