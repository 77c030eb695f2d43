* Three inverters in a ring: A, B and C each drain one inverter from n0 and
* p0 and gate the next, all in channel 0
.subckt three_net_cycle VDD VSS
XN1 B A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP1 B A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XN2 C B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP2 C B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XN3 A C VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP3 A C VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
