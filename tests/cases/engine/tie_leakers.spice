* An inverter with an idle leaker of each kind on its output, the NMOS with
* its gate on VSS and the PMOS with its gate on VDD, for tied gates
.subckt tie_leakers A X VDD VSS
XMP X A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN X A VSS VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
XMNL X VSS VSS VSS sg13_lv_nmos w=3.15u l=0.13u ng=5 m=1
XMPL X VDD VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ends
