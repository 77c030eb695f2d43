* every device size the engine tests use, for the footprint fixture, with two
* lengths off the column grid that the engine must refuse by device and line
.subckt sizes a b c d VDD VSS
XS1 a b c VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS2 a b c VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XS3 a b c VSS sg13_lv_nmos w=1.0u l=0.13u ng=2 m=1
XS4 a b c VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
XS5 a b c VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XS6 a b c VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XS7 a b c VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 m=1
XS8 a b c VDD sg13_lv_pmos w=0.5u l=0.64u ng=1 m=1
XS9 a b c VDD sg13_lv_pmos w=0.5u l=4.21u ng=1 m=1
XS10 a b c VSS sg13_lv_nmos w=1.26u l=0.13u ng=2 m=1
XS11 a b c VSS sg13_lv_nmos w=0.63u l=1.15u ng=1 m=1
XS12 a b c VDD sg13_lv_pmos w=0.5u l=1.0u ng=1 m=1
XS13 a b c VDD sg13_lv_pmos w=0.5u l=0.65u ng=1 m=1
XS14 a b c VSS sg13_lv_nmos w=3.15u l=0.13u ng=5 m=1
XS15 a b c VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ends
