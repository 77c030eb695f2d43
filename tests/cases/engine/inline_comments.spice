* End-of-line comments as ngspice takes them, after ';', '//' and a '$'
* after a blank, so both devices have two fingers.
.subckt inline_comments A X VDD VSS
XMP X A VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ the pull-up
+ ng=2 m=1 ; two fingers
XMN X A VSS VSS sg13_lv_nmos w=1.0u l=0.13u // the pull-down
+ ng=2 $ two fingers
+ m=1
.ends
