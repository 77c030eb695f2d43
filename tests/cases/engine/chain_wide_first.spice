* four NMOS in a stack in n0, one in n1
.subckt chain_wide_first A B C D X Y VSS
XM1 X A n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM2 n1 B n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM3 n2 C n3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM4 n3 D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM5 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
