* A stack of four PMOS on one gate, whose three inner nodes are stack columns
.subckt stack4 A Y VDD
XP1 Y A n1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XP2 n1 A n2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XP3 n2 A n3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XP4 n3 A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
