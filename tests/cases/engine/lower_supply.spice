* The VDD inverter with its supplies spelt in lower case, as SPICE allows
.subckt lower_supply A X vdd vss
XMP X A vdd Vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMN X A vss VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
