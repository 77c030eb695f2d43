* An inverter whose output is named X and e-acute, two bytes in UTF-8
.subckt name_utf8 A Xé VDD VSS
XMP Xé A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMN Xé A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
