* sec_celem_1: inverting C-element with weak keeper (Lab 2 reference; paper Fig. 2, Table 1)
* Hand-written schematic: A=B=0 -> Y=1, A=B=1 -> Y=0, A!=B -> Y holds.
* Y is the keeper node itself (the paper's N5); YN is the keeper's outside inverter output.
.SUBCKT sec_celem_1 A B Y YN VDD VSS
*.PININFO A:I B:I Y:O YN:O VDD:B VSS:B
* input stack: pull-up pA-pB, pull-down nB-nA
MPA pm A VDD VDD sg13_lv_pmos w=1.24u l=0.13u
MPB Y B pm VDD sg13_lv_pmos w=1.24u l=0.13u
MNB Y B nm VSS sg13_lv_nmos w=0.74u l=0.13u
MNA nm A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* keeper inside inverter (long channel, weak): YN -> Y
MPK Y YN VDD VDD sg13_lv_pmos w=0.30u l=0.55u
MNK Y YN VSS VSS sg13_lv_nmos w=0.30u l=0.55u
* keeper outside inverter: Y -> YN
MPO YN Y VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MNO YN Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
