* A quote in a net name would break the placement JSON
.subckt name_quote A X VDD VSS
XMP X A" VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMN X A" VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
