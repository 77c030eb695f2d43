* NMOS finger one grid step (5 nm) past the n0 limit
.subckt finger_past A X VSS
XMN X A VSS VSS sg13_lv_nmos w=0.635u l=0.13u ng=1 m=1
.ends
