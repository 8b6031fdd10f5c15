* sec_xor2c_1: XOR with true and complement inputs (Lab 4 reference, paper Fig. 7)
* Hand-written schematic.  X = A ^ B for legal inputs A_N = !A, B_N = !B.
* One static stage: X = !(A&B | A_N&B_N).
.SUBCKT sec_xor2c_1 A A_N B B_N X VDD VSS
*.PININFO A:I A_N:I B:I B_N:I X:O VDD:B VSS:B
* pull-down: series(A, B) || series(A_N, B_N)
MN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 X B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 X A_N n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 n2 B_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* pull-up: series(A, B_N) || series(A_N, B)
MP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 X B_N p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 X A_N p2 VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
