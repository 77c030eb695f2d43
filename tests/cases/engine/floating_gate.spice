* Gate net G reaches no diffusion and no port
.subckt floating_gate A X VDD VSS
XMP X A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMN X G VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
