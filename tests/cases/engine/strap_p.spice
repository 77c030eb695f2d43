* s is a strap net in p0, and Q crosses from channel 0 to channel 1
.subckt strap_p A B Q VDD VSS
XP1 VDD A s VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 m=1
XP2 Q B s VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XN1 Q A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
