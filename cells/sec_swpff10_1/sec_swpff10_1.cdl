* sec_swpff10_1: sec_wpff10_1 (proposed soft-error-tolerant flip-flop, paper Fig. 6, XOR of Fig. 7,
* positive edge, delay elements of 10 inverters) with a scan mux per data copy (issue 16).
* Flat schematic written from the Lab CDLs (sec_tglat_1's two transmission gates as a 2:1 mux,
* sec_tglat_1, sec_celem_1, sec_dly10_1, sec_xor2c_1) and sec_wpff10_1's CDL, with their nets
* renamed; never derived from the layout.
* d1m = SCE ? SCD : D1 and d2m = SCE ? SCD : D2 feed everything D1 and D2 fed in sec_wpff10_1
* (the masters M1, M2 and the delay elements DLY1, DLY2): in scan mode both copies carry SCD.
.SUBCKT sec_swpff10_1 D1 D2 SCD SCE CLK Q ERROR VDD VSS
*.PININFO D1:I D2:I SCD:I SCE:I CLK:I Q:O ERROR:O VDD:B VSS:B
* SE: the scan-enable buffer SCE -> selb -> sel (the clock buffer's inverter pair, kit inv_1 sizes;
* not "sce": SPICE names are case-insensitive)
MSE_N1 selb SCE VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MSE_P1 selb SCE VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MSE_N2 sel selb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MSE_P2 sel selb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* MX1: copy 1's mux, d1m = D1 while SCE = 0 (sec_tglat_1's TG1 sizes), SCD while SCE = 1 (TG2 sizes)
MMX1_NA D1 selb d1m VSS sg13_lv_nmos w=0.50u l=0.13u
MMX1_PA D1 sel d1m VDD sg13_lv_pmos w=0.64u l=0.13u
MMX1_NB SCD sel d1m VSS sg13_lv_nmos w=0.42u l=0.13u
MMX1_PB SCD selb d1m VDD sg13_lv_pmos w=0.42u l=0.13u
* MX2: copy 2's mux, d2m = D2 while SCE = 0, SCD while SCE = 1
MMX2_NA D2 selb d2m VSS sg13_lv_nmos w=0.50u l=0.13u
MMX2_PA D2 sel d2m VDD sg13_lv_pmos w=0.64u l=0.13u
MMX2_NB SCD sel d2m VSS sg13_lv_nmos w=0.42u l=0.13u
MMX2_PB SCD selb d2m VDD sg13_lv_pmos w=0.42u l=0.13u
* CK: the shared clock inverter pair CLK -> cn -> c (kit inv_1 sizes, see README)
MCK_N1 cn CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MCK_P1 cn CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MCK_N2 c cn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MCK_P2 c cn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* DLY1: sec_dly10_1, d1m -> d1d
MDLY1_N1 DLY1_n1 d1m VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MDLY1_P1 DLY1_n1 d1m VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MDLY1_N2 DLY1_n2 DLY1_n1 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MDLY1_P2 DLY1_n2 DLY1_n1 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
MDLY1_N3 DLY1_n3 DLY1_n2 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MDLY1_P3 DLY1_n3 DLY1_n2 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
MDLY1_N4 DLY1_n4 DLY1_n3 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MDLY1_P4 DLY1_n4 DLY1_n3 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
MDLY1_N5 DLY1_n5 DLY1_n4 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MDLY1_P5 DLY1_n5 DLY1_n4 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
MDLY1_N6 DLY1_n6 DLY1_n5 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MDLY1_P6 DLY1_n6 DLY1_n5 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
MDLY1_N7 DLY1_n7 DLY1_n6 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MDLY1_P7 DLY1_n7 DLY1_n6 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
MDLY1_N8 DLY1_n8 DLY1_n7 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MDLY1_P8 DLY1_n8 DLY1_n7 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
MDLY1_N9 DLY1_n9 DLY1_n8 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MDLY1_P9 DLY1_n9 DLY1_n8 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
MDLY1_N10 d1d DLY1_n9 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MDLY1_P10 d1d DLY1_n9 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* M1: sec_tglat_1 without its clock inverters, master, transparent while CLK=0 (gp = cn, gn = c)
MM1_NT1 d1m cn M1_X VSS sg13_lv_nmos w=0.50u l=0.13u
MM1_PT1 d1m c M1_X VDD sg13_lv_pmos w=0.64u l=0.13u
MM1_NT2 M1_X c M1_F VSS sg13_lv_nmos w=0.42u l=0.13u
MM1_PT2 M1_X cn M1_F VDD sg13_lv_pmos w=0.42u l=0.13u
MM1_N4 M1_XB M1_X VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MM1_P4 M1_XB M1_X VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MM1_N5 M1_F M1_XB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MM1_P5 M1_F M1_XB VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MM1_N6 m1 M1_XB VSS VSS sg13_lv_nmos w=0.66u l=0.13u
MM1_P6 m1 M1_XB VDD VDD sg13_lv_pmos w=0.90u l=0.13u
* DL1: sec_tglat_1 without its clock inverters, master, transparent while CLK=0 (gp = cn, gn = c)
MDL1_NT1 d1d cn DL1_X VSS sg13_lv_nmos w=0.50u l=0.13u
MDL1_PT1 d1d c DL1_X VDD sg13_lv_pmos w=0.64u l=0.13u
MDL1_NT2 DL1_X c DL1_F VSS sg13_lv_nmos w=0.42u l=0.13u
MDL1_PT2 DL1_X cn DL1_F VDD sg13_lv_pmos w=0.42u l=0.13u
MDL1_N4 DL1_XB DL1_X VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MDL1_P4 DL1_XB DL1_X VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MDL1_N5 DL1_F DL1_XB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MDL1_P5 DL1_F DL1_XB VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MDL1_N6 dl1 DL1_XB VSS VSS sg13_lv_nmos w=0.66u l=0.13u
MDL1_P6 dl1 DL1_XB VDD VDD sg13_lv_pmos w=0.90u l=0.13u
* C1: sec_celem_1
MC1_PA C1_pm m1 VDD VDD sg13_lv_pmos w=1.24u l=0.13u
MC1_PB N5 dl1 C1_pm VDD sg13_lv_pmos w=1.24u l=0.13u
MC1_NB N5 dl1 C1_nm VSS sg13_lv_nmos w=0.74u l=0.13u
MC1_NA C1_nm m1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MC1_PK N5 N5b VDD VDD sg13_lv_pmos w=0.30u l=0.55u
MC1_NK N5 N5b VSS VSS sg13_lv_nmos w=0.30u l=0.55u
MC1_PO N5b N5 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MC1_NO N5b N5 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* S1: sec_tglat_1 without its clock inverters, slave, transparent while CLK=1 (gp = c, gn = cn)
MS1_NT1 N5 c S1_X VSS sg13_lv_nmos w=0.50u l=0.13u
MS1_PT1 N5 cn S1_X VDD sg13_lv_pmos w=0.64u l=0.13u
MS1_NT2 S1_X cn S1_F VSS sg13_lv_nmos w=0.42u l=0.13u
MS1_PT2 S1_X c S1_F VDD sg13_lv_pmos w=0.42u l=0.13u
MS1_N4 S1_XB S1_X VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MS1_P4 S1_XB S1_X VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MS1_N5 S1_F S1_XB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MS1_P5 S1_F S1_XB VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MS1_N6 s1 S1_XB VSS VSS sg13_lv_nmos w=0.66u l=0.13u
MS1_P6 s1 S1_XB VDD VDD sg13_lv_pmos w=0.90u l=0.13u
* DLY2: sec_dly10_1, d2m -> d2d
MDLY2_N1 DLY2_n1 d2m VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MDLY2_P1 DLY2_n1 d2m VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MDLY2_N2 DLY2_n2 DLY2_n1 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MDLY2_P2 DLY2_n2 DLY2_n1 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
MDLY2_N3 DLY2_n3 DLY2_n2 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MDLY2_P3 DLY2_n3 DLY2_n2 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
MDLY2_N4 DLY2_n4 DLY2_n3 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MDLY2_P4 DLY2_n4 DLY2_n3 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
MDLY2_N5 DLY2_n5 DLY2_n4 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MDLY2_P5 DLY2_n5 DLY2_n4 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
MDLY2_N6 DLY2_n6 DLY2_n5 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MDLY2_P6 DLY2_n6 DLY2_n5 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
MDLY2_N7 DLY2_n7 DLY2_n6 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MDLY2_P7 DLY2_n7 DLY2_n6 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
MDLY2_N8 DLY2_n8 DLY2_n7 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MDLY2_P8 DLY2_n8 DLY2_n7 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
MDLY2_N9 DLY2_n9 DLY2_n8 VSS VSS sg13_lv_nmos w=0.30u l=0.30u
MDLY2_P9 DLY2_n9 DLY2_n8 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
MDLY2_N10 d2d DLY2_n9 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MDLY2_P10 d2d DLY2_n9 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* M2: sec_tglat_1 without its clock inverters, master, transparent while CLK=0 (gp = cn, gn = c)
MM2_NT1 d2m cn M2_X VSS sg13_lv_nmos w=0.50u l=0.13u
MM2_PT1 d2m c M2_X VDD sg13_lv_pmos w=0.64u l=0.13u
MM2_NT2 M2_X c M2_F VSS sg13_lv_nmos w=0.42u l=0.13u
MM2_PT2 M2_X cn M2_F VDD sg13_lv_pmos w=0.42u l=0.13u
MM2_N4 M2_XB M2_X VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MM2_P4 M2_XB M2_X VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MM2_N5 M2_F M2_XB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MM2_P5 M2_F M2_XB VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MM2_N6 m2 M2_XB VSS VSS sg13_lv_nmos w=0.66u l=0.13u
MM2_P6 m2 M2_XB VDD VDD sg13_lv_pmos w=0.90u l=0.13u
* DL2: sec_tglat_1 without its clock inverters, master, transparent while CLK=0 (gp = cn, gn = c)
MDL2_NT1 d2d cn DL2_X VSS sg13_lv_nmos w=0.50u l=0.13u
MDL2_PT1 d2d c DL2_X VDD sg13_lv_pmos w=0.64u l=0.13u
MDL2_NT2 DL2_X c DL2_F VSS sg13_lv_nmos w=0.42u l=0.13u
MDL2_PT2 DL2_X cn DL2_F VDD sg13_lv_pmos w=0.42u l=0.13u
MDL2_N4 DL2_XB DL2_X VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MDL2_P4 DL2_XB DL2_X VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MDL2_N5 DL2_F DL2_XB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MDL2_P5 DL2_F DL2_XB VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MDL2_N6 dl2 DL2_XB VSS VSS sg13_lv_nmos w=0.66u l=0.13u
MDL2_P6 dl2 DL2_XB VDD VDD sg13_lv_pmos w=0.90u l=0.13u
* C2: sec_celem_1
MC2_PA C2_pm m2 VDD VDD sg13_lv_pmos w=1.24u l=0.13u
MC2_PB N6 dl2 C2_pm VDD sg13_lv_pmos w=1.24u l=0.13u
MC2_NB N6 dl2 C2_nm VSS sg13_lv_nmos w=0.74u l=0.13u
MC2_NA C2_nm m2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MC2_PK N6 N6b VDD VDD sg13_lv_pmos w=0.30u l=0.55u
MC2_NK N6 N6b VSS VSS sg13_lv_nmos w=0.30u l=0.55u
MC2_PO N6b N6 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MC2_NO N6b N6 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* S2: sec_tglat_1 without its clock inverters, slave, transparent while CLK=1 (gp = c, gn = cn)
MS2_NT1 N6 c S2_X VSS sg13_lv_nmos w=0.50u l=0.13u
MS2_PT1 N6 cn S2_X VDD sg13_lv_pmos w=0.64u l=0.13u
MS2_NT2 S2_X cn S2_F VSS sg13_lv_nmos w=0.42u l=0.13u
MS2_PT2 S2_X c S2_F VDD sg13_lv_pmos w=0.42u l=0.13u
MS2_N4 S2_XB S2_X VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MS2_P4 S2_XB S2_X VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MS2_N5 S2_F S2_XB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MS2_P5 S2_F S2_XB VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MS2_N6 s2 S2_XB VSS VSS sg13_lv_nmos w=0.66u l=0.13u
MS2_P6 s2 S2_XB VDD VDD sg13_lv_pmos w=0.90u l=0.13u
* C3: sec_celem_1 (Y is Q, YN unused)
MC3_PA C3_pm s1 VDD VDD sg13_lv_pmos w=1.24u l=0.13u
MC3_PB Q s2 C3_pm VDD sg13_lv_pmos w=1.24u l=0.13u
MC3_NB Q s2 C3_nm VSS sg13_lv_nmos w=0.74u l=0.13u
MC3_NA C3_nm s1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MC3_PK Q qb VDD VDD sg13_lv_pmos w=0.30u l=0.55u
MC3_NK Q qb VSS VSS sg13_lv_nmos w=0.30u l=0.55u
MC3_PO qb Q VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MC3_NO qb Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* X: sec_xor2c_1
MX_N1 X_n1 N5 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MX_N2 ERROR N6 X_n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MX_N3 ERROR N5b X_n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MX_N4 X_n2 N6b VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MX_P1 X_p1 N5 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MX_P2 ERROR N6b X_p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MX_P3 X_p2 N6 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MX_P4 ERROR N5b X_p2 VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
