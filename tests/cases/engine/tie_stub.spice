* A pulldown beside a leaker whose gate is on VSS, for the spacing of the
* tie's stub
.subckt tie_stub A X VSS
XMN X A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XML X VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
