* An NMOS leaker with its gate on VDD, which its n band cannot reach
.subckt tie_nmos_vdd A X VDD VSS
XMP X A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMN X VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
