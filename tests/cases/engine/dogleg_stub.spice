* An inverter from M to N, a pull-down of M gated by N and a MOS capacitor
* on N, so that N may dogleg in channel 0 around M's drain stub
.subckt dogleg_stub VDD VSS
XN1 N M VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP1 N M VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XN2 M N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNC VSS N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
