* L = 1.0 um, off the column grid, beside a healthy device; the engine must
* name XPL and its line, not the healthy XPS
.subckt off_grid_wide A X VDD
XPS X A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPL X A VDD VDD sg13_lv_pmos w=0.5u l=1.0u ng=1 m=1
.ends
