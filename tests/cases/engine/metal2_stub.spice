* Y's drain stub may rise on Metal2 beside Q's crossing, A's landing spots
* and the VDDL pin
.subckt metal2_stub A B Y VDDL VDD VSS
XN1 Q A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XN2 Q B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XN3 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
