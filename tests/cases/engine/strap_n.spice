* m joins the middle column of XN1 to the end of XN2, so it is a strap net
.subckt strap_n A B Y VSS
XN1 m A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2 m=1
XN2 Y B m VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
