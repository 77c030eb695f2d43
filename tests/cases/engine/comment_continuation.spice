* A continuation after a comment line joins the device line before the
* comment, as in ngspice, so both devices have two fingers.
.subckt comment_continuation A X VDD VSS
XMP X A VDD VDD sg13_lv_pmos w=1.6u l=0.13u
* two fingers
+ ng=2 m=1
XMN X A VSS VSS sg13_lv_nmos w=1.0u l=0.13u
   * an indented comment
* and one more
+ ng=2 m=1
.ends
