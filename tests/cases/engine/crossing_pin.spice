* Q crosses from channel 0 to channel 1 on Metal2, beside A's landing spots
.subckt crossing_pin A B Q VSS
XN1 Q A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XN2 Q B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
