.subckt garbled A X VSS
XMN X A VSS VSS sg13_lv_nmos w=0.5u l=abc ng=1
.ends
