* A length one grid step of 5 nm past L = 0.64 um
.subckt off_grid A X VDD
XPL X A VDD VDD sg13_lv_pmos w=0.5u l=0.65u ng=1 m=1
.ends
