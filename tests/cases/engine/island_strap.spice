* A two-finger input PMOS whose second VDDL column is strapped to the pin
.subckt island_strap A Y VDD VDDL VSS
XPI AN A VDDL VDDL sg13_lv_pmos w=1.6u l=0.13u ng=2 m=1
XNI AN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XN2 Y AN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
