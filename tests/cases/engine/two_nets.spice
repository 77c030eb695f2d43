* one NMOS and one PMOS on different nets, for hand-made models
.subckt two_nets A B X Y VDD VSS
XMN X A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP Y B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
