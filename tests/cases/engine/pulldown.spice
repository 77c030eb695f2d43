* NMOS only, so a stub comes from one side of the channel
.subckt pulldown A X VSS
XMN X A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
