* sec_dly6_1: delay element, 6 inverters in series (Lab 3 reference)
* Hand-written schematic: stage 1 minimum size, stages 2..5 long-channel (l=0.30u),
* stage 6 with the kit inv_1 sizes to drive the load.  X = A after tau.
.SUBCKT sec_dly6_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
* stage 1: A -> n1
MN1 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP1 n1 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* stage 2: n1 -> n2
MN2 n2 n1 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MP2 n2 n1 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
* stage 3: n2 -> n3
MN3 n3 n2 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MP3 n3 n2 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
* stage 4: n3 -> n4
MN4 n4 n3 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MP4 n4 n3 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
* stage 5: n4 -> n5
MN5 n5 n4 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MP5 n5 n4 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
* stage 6: n5 -> X
MN6 X n5 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP6 X n5 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
