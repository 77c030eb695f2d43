* An indented continuation, after spaces or a tab, joins the line before it
.subckt indented_continuation A X VDD VSS
XMP X A VDD VDD sg13_lv_pmos w=1.6u l=0.13u
   + ng=2 m=1
XMN X A VSS VSS sg13_lv_nmos w=1.0u l=0.13u
	+ng=2 m=1
.ends
