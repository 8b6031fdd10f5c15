* sec_tglat_1: transmission-gate D latch, high enable (Lab 1 reference)
* Hand-written schematic: Q follows D while GATE=1 and holds while GATE=0.
.SUBCKT sec_tglat_1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
* clock phases: gn = !GATE, gp = GATE (buffered)
MN1 gn GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 gn GATE VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN2 gp gn VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 gp gn VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* TG1: D to X while GATE=1
MNT1 D gp X VSS sg13_lv_nmos w=0.50u l=0.13u
MPT1 D gn X VDD sg13_lv_pmos w=0.64u l=0.13u
* TG2: keeper loop closed while GATE=0
MNT2 X gn F VSS sg13_lv_nmos w=0.42u l=0.13u
MPT2 X gp F VDD sg13_lv_pmos w=0.42u l=0.13u
* I4: storage inverter X -> XB
MN4 XB X VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP4 XB X VDD VDD sg13_lv_pmos w=0.74u l=0.13u
* I5: keeper inverter XB -> F
MN5 F XB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP5 F XB VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* I6: output inverter XB -> Q
MN6 Q XB VSS VSS sg13_lv_nmos w=0.66u l=0.13u
MP6 Q XB VDD VDD sg13_lv_pmos w=0.90u l=0.13u
.ENDS
