* m1 and m2 are strap nets of one band, each from a middle column to a device end
.subckt strap_two A B Y Z VSS
XN1 m1 A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2 m=1
XN2 Y B m1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XN3 m2 A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2 m=1
XN4 Z B m2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
