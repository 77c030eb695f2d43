* Two devices of one name, the second in other letters
.subckt named_twice A X VDD VSS
XMN X A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xmn X A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
