* A port name with a byte that is not UTF-8
.subckt name_byte A Xÿ VDD VSS
XMP Xÿ A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMN Xÿ A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
