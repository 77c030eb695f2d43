* A PMOS with its gate on VSS, which its p band cannot reach
.subckt tie_pmos_vss A X VDD VSS
XMP X VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMN X A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
