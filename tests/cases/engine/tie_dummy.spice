* A two-finger NMOS with every terminal on VSS, whose gate columns lie
* between VSS columns
.subckt tie_dummy VSS
XMD VSS VSS VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2 m=1
.ends
