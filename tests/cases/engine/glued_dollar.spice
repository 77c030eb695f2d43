* A '$' with no blank before it starts no comment in ngspice, so the width
* reads as the garbled value '1.0u$note'.
.subckt glued_dollar A X VDD VSS
XMP X A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMN X A VSS VSS sg13_lv_nmos w=1.0u$note l=0.13u ng=1 m=1
.ends
