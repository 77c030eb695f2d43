* Conventional cross-coupled level shifter of Fig. 1(a) in "A Low-Power Subthreshold
* to Above-Threshold Voltage Level Shifter". X follows A, converted from VDDL to VDD.
* The sizes and the runs that chose them are in "daxlate_lshc_1 sizing".

.subckt daxlate_lshc_1 A X VDD VDDL VSS

* input inverter on VDDL
XMPI AN A VDDL VDDL sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMNI AN A VSS VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1

* pull-downs
XMN1 Q1 A VSS VSS sg13_lv_nmos w=3.15u l=0.13u ng=5 m=1
XMN2 Q2 AN VSS VSS sg13_lv_nmos w=3.15u l=0.13u ng=5 m=1

* Q1 held at AN while Q2 is high, since with A and AN both low once the island
* is off nothing else holds it
XMN3 Q1 Q2 AN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* cross-coupled pull-ups
XMP1 Q1 Q2 VDD VDD sg13_lv_pmos w=0.30u l=1.66u ng=1 m=1
XMP2 Q2 Q1 VDD VDD sg13_lv_pmos w=0.30u l=1.66u ng=1 m=1

* output inverter on VDD
XMPO X Q1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMNO X Q1 VSS VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1

.ends
