* Two pull-downs on gate A sharing VSS, as XMNI and XMN1 of the first
* daxlate_lshc_1 at seed 2, where XMNI's contact jogged beside XMN1's poly bar
.subckt jog_same_net A X Y VSS
XMNI X A VSS VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
XMN1 Y A VSS VSS sg13_lv_nmos w=1.26u l=0.13u ng=2 m=1
.ends
