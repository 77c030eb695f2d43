* An NMOS with its gate on VSS but no diffusion on VSS to tie it to
.subckt tie_no_column A X Y VDD VSS
XMP X A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMN X VSS Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
