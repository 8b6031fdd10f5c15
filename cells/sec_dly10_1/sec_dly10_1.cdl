* sec_dly10_1: delay element, 10 inverters in series (Lab 3 reference)
* Hand-written schematic: stage 1 minimum size, stages 2..9 long-channel (l=0.30u),
* stage 10 with the kit inv_1 sizes to drive the load.  X = A after tau.
.SUBCKT sec_dly10_1 A X VDD VSS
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
* stage 6: n5 -> n6
MN6 n6 n5 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MP6 n6 n5 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
* stage 7: n6 -> n7
MN7 n7 n6 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MP7 n7 n6 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
* stage 8: n7 -> n8
MN8 n8 n7 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MP8 n8 n7 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
* stage 9: n8 -> n9
MN9 n9 n8 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MP9 n9 n8 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
* stage 10: n9 -> X
MN10 X n9 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP10 X n9 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
