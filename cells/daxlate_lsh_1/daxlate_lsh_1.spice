* Contention-free level shifter of Fig. 2(a) in "A Low-Power Subthreshold to
* Above-Threshold Voltage Level Shifter". X follows A, converted from VDDL to VDD.
* The devices keep the reference's names. The changes to the reference's circuit,
* the sizes and the runs that chose them are in "daxlate_lsh_1 sizing".

.subckt daxlate_lsh_1 A X VDD VDDL VSS

* input inverter on VDDL
XMPI AN A VDDL VDDL sg13_lv_pmos w=5.88u l=0.13u ng=7 m=1
XMNI AN A VSS VSS sg13_lv_nmos w=3.15u l=0.13u ng=5 m=1

* pull-downs
XMN1 Q1 A VSS VSS sg13_lv_nmos w=3.15u l=0.13u ng=5 m=1
XMN2 Q2 AN VSS VSS sg13_lv_nmos w=3.15u l=0.13u ng=5 m=1

* cross-coupled pull-ups, fed through the mirrors. The mirrors name VDD as their
* drain so that S1 and S2 lie on their end columns, one of which each shares
* with its pull-up.
XMP1 Q1 Q2 S1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMP2 Q2 Q1 S2 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMP3 VDD G1 S1 VDD sg13_lv_pmos w=2.52u l=0.13u ng=3 m=1
XMP4 VDD G2 S2 VDD sg13_lv_pmos w=1.68u l=0.13u ng=2 m=1

* generator charging Q1, on while A is low and X still high, with its idle
* leaker. XMN5 sits at G1 and XMN3 at VSS, so that M1 stays low while A is high.
XMP5 G1 G1 VDD VDD sg13_lv_pmos w=0.30u l=0.64u ng=1 m=1
XMN5 G1 AN M1 VSS sg13_lv_nmos w=2.52u l=0.13u ng=4 m=1
XMN3 VSS X M1 VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
XMNL1 G1 VSS VSS VSS sg13_lv_nmos w=1.89u l=0.13u ng=3 m=1

* generator charging Q2, on while A is high and Q1 still high, with its idle leaker
XMP6 G2 G2 VDD VDD sg13_lv_pmos w=0.30u l=0.64u ng=1 m=1
XMN4 G2 Q1 M2 VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
XMN6 VSS A M2 VSS sg13_lv_nmos w=1.26u l=0.13u ng=2 m=1
XMNL2 G2 VSS VSS VSS sg13_lv_nmos w=1.89u l=0.13u ng=3 m=1

* keeper of Q1 once the island is off. While X is high it is a diode from Q1 to AN,
* and while X is low XMNK2 holds K at AN.
XMNK1 Q1 X K VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMNK2 K Q1 AN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* output inverter on VDD
XMPO X Q1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMNO X Q1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

.ends
