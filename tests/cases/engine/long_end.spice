* One PMOS of L = 4.21 um alone in its band, which must end inside the cell
.subckt long_end A X VDD
XPL X A VDD VDD sg13_lv_pmos w=0.5u l=4.21u ng=1 m=1
.ends
