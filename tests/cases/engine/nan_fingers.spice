* A finger count that is no number
.subckt nan_fingers A X VDD VSS
XMP X A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMN X A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=nan m=1
.ends
