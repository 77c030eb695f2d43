* bands for the strip lemma: shared nets, two widths, an even finger count
.subckt mixed_bands A B C Q X VDD VSS
XN1 Q A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XN2 Q B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XN3 X C Q VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XN4 X A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2 m=1
XN5 Y B X VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XN6 Y C VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XN7 Z A Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP1 Q A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XP2 Q B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XP3 X Q VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XP4 Y X VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 m=1
XP5 Y C Z VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
.ends
