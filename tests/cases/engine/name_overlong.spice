* A cell name with an overlong UTF-8 sequence, 0xc0 0xaf for a slash
.subckt name_overlong¿Ø A X VDD VSS
XMP X A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMN X A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
