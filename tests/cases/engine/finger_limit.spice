* NMOS finger exactly at the n0 limit of 630 nm
.subckt finger_limit A X VSS
XMN X A VSS VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
.ends
