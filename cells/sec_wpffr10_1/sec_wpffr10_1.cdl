* sec_wpffr10_1: sec_wpff10_1 (paper Fig. 6, XOR of Fig. 7, delay elements of 10 inverters) with an
* active-low asynchronous reset RESET_B (issue 16).  Flat schematic written from the Lab CDLs
* (sec_tglat_1, sec_celem_1, sec_dly10_1, sec_xor2c_1) with their nets renamed; never derived from the
* layout.  N5 = C1.Y = !D1, N6 = C2.Y = !D2, Q = C3.Y = D; ERROR = N5 ^ N6.
* Reset: RESET_B -> r -> rb (an inverter pair sized as the clock's).  Each master's storage inverter
* I4 (X -> XB) is a NAND2 of X and rb: RESET_B = 0 forces XB = 1, the master's output 0, so both
* C-elements C1, C2 see 00 and give N5 = N6 = 1 and ERROR = 0.  Each slave's I4 is a NOR2 of X and r:
* XB = 0, the slave's output 1, so C3 sees 11 and gives Q = 0.  Forced at XB, whatever the clock; the
* closed loops (masters while CLK = 1, slaves while CLK = 0) then hold X at the cleared value.
.SUBCKT sec_wpffr10_1 D1 D2 CLK RESET_B Q ERROR VDD VSS
*.PININFO D1:I D2:I CLK:I RESET_B:I Q:O ERROR:O VDD:B VSS:B
* CK: the shared clock inverter pair CLK -> cn -> c (kit inv_1 sizes, see README)
MCK_N1 cn CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MCK_P1 cn CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MCK_N2 c cn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MCK_P2 c cn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* RS: the reset buffer RESET_B -> r -> rb (the clock buffer's inverter pair, kit inv_1 sizes)
MRS_N1 r RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MRS_P1 r RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MRS_N2 rb r VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MRS_P2 rb r VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* DLY1: sec_dly10_1, D1 -> d1d
MDLY1_N1 DLY1_n1 D1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MDLY1_P1 DLY1_n1 D1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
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
* M1: sec_tglat_1 without its clock inverters, master, transparent while CLK=0 (gp = cn, gn = c), reset to 0
MM1_NT1 D1 cn M1_X VSS sg13_lv_nmos w=0.50u l=0.13u
MM1_PT1 D1 c M1_X VDD sg13_lv_pmos w=0.64u l=0.13u
MM1_NT2 M1_X c M1_F VSS sg13_lv_nmos w=0.42u l=0.13u
MM1_PT2 M1_X cn M1_F VDD sg13_lv_pmos w=0.42u l=0.13u
* M1 I4 as NAND2(X, rb): reset forces M1_XB = 1
MM1_N4 M1_n4 M1_X VSS VSS sg13_lv_nmos w=0.66u l=0.13u
MM1_N4R M1_XB rb M1_n4 VSS sg13_lv_nmos w=0.66u l=0.13u
MM1_P4 M1_XB M1_X VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MM1_P4R M1_XB rb VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MM1_N5 M1_F M1_XB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MM1_P5 M1_F M1_XB VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MM1_N6 m1 M1_XB VSS VSS sg13_lv_nmos w=0.66u l=0.13u
MM1_P6 m1 M1_XB VDD VDD sg13_lv_pmos w=0.90u l=0.13u
* DL1: sec_tglat_1 without its clock inverters, master, transparent while CLK=0 (gp = cn, gn = c), reset to 0
MDL1_NT1 d1d cn DL1_X VSS sg13_lv_nmos w=0.50u l=0.13u
MDL1_PT1 d1d c DL1_X VDD sg13_lv_pmos w=0.64u l=0.13u
MDL1_NT2 DL1_X c DL1_F VSS sg13_lv_nmos w=0.42u l=0.13u
MDL1_PT2 DL1_X cn DL1_F VDD sg13_lv_pmos w=0.42u l=0.13u
* DL1 I4 as NAND2(X, rb): reset forces DL1_XB = 1
MDL1_N4 DL1_n4 DL1_X VSS VSS sg13_lv_nmos w=0.66u l=0.13u
MDL1_N4R DL1_XB rb DL1_n4 VSS sg13_lv_nmos w=0.66u l=0.13u
MDL1_P4 DL1_XB DL1_X VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MDL1_P4R DL1_XB rb VDD VDD sg13_lv_pmos w=0.74u l=0.13u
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
* S1: sec_tglat_1 without its clock inverters, slave, transparent while CLK=1 (gp = c, gn = cn), reset to 1
MS1_NT1 N5 c S1_X VSS sg13_lv_nmos w=0.50u l=0.13u
MS1_PT1 N5 cn S1_X VDD sg13_lv_pmos w=0.64u l=0.13u
MS1_NT2 S1_X cn S1_F VSS sg13_lv_nmos w=0.42u l=0.13u
MS1_PT2 S1_X c S1_F VDD sg13_lv_pmos w=0.42u l=0.13u
* S1 I4 as NOR2(X, r): reset forces S1_XB = 0
MS1_N4 S1_XB S1_X VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MS1_N4R S1_XB r VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MS1_P4 S1_p4 S1_X VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MS1_P4R S1_XB r S1_p4 VDD sg13_lv_pmos w=0.90u l=0.13u
MS1_N5 S1_F S1_XB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MS1_P5 S1_F S1_XB VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MS1_N6 s1 S1_XB VSS VSS sg13_lv_nmos w=0.66u l=0.13u
MS1_P6 s1 S1_XB VDD VDD sg13_lv_pmos w=0.90u l=0.13u
* DLY2: sec_dly10_1, D2 -> d2d
MDLY2_N1 DLY2_n1 D2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MDLY2_P1 DLY2_n1 D2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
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
* M2: sec_tglat_1 without its clock inverters, master, transparent while CLK=0 (gp = cn, gn = c), reset to 0
MM2_NT1 D2 cn M2_X VSS sg13_lv_nmos w=0.50u l=0.13u
MM2_PT1 D2 c M2_X VDD sg13_lv_pmos w=0.64u l=0.13u
MM2_NT2 M2_X c M2_F VSS sg13_lv_nmos w=0.42u l=0.13u
MM2_PT2 M2_X cn M2_F VDD sg13_lv_pmos w=0.42u l=0.13u
* M2 I4 as NAND2(X, rb): reset forces M2_XB = 1
MM2_N4 M2_n4 M2_X VSS VSS sg13_lv_nmos w=0.66u l=0.13u
MM2_N4R M2_XB rb M2_n4 VSS sg13_lv_nmos w=0.66u l=0.13u
MM2_P4 M2_XB M2_X VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MM2_P4R M2_XB rb VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MM2_N5 M2_F M2_XB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MM2_P5 M2_F M2_XB VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MM2_N6 m2 M2_XB VSS VSS sg13_lv_nmos w=0.66u l=0.13u
MM2_P6 m2 M2_XB VDD VDD sg13_lv_pmos w=0.90u l=0.13u
* DL2: sec_tglat_1 without its clock inverters, master, transparent while CLK=0 (gp = cn, gn = c), reset to 0
MDL2_NT1 d2d cn DL2_X VSS sg13_lv_nmos w=0.50u l=0.13u
MDL2_PT1 d2d c DL2_X VDD sg13_lv_pmos w=0.64u l=0.13u
MDL2_NT2 DL2_X c DL2_F VSS sg13_lv_nmos w=0.42u l=0.13u
MDL2_PT2 DL2_X cn DL2_F VDD sg13_lv_pmos w=0.42u l=0.13u
* DL2 I4 as NAND2(X, rb): reset forces DL2_XB = 1
MDL2_N4 DL2_n4 DL2_X VSS VSS sg13_lv_nmos w=0.66u l=0.13u
MDL2_N4R DL2_XB rb DL2_n4 VSS sg13_lv_nmos w=0.66u l=0.13u
MDL2_P4 DL2_XB DL2_X VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MDL2_P4R DL2_XB rb VDD VDD sg13_lv_pmos w=0.74u l=0.13u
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
* S2: sec_tglat_1 without its clock inverters, slave, transparent while CLK=1 (gp = c, gn = cn), reset to 1
MS2_NT1 N6 c S2_X VSS sg13_lv_nmos w=0.50u l=0.13u
MS2_PT1 N6 cn S2_X VDD sg13_lv_pmos w=0.64u l=0.13u
MS2_NT2 S2_X cn S2_F VSS sg13_lv_nmos w=0.42u l=0.13u
MS2_PT2 S2_X c S2_F VDD sg13_lv_pmos w=0.42u l=0.13u
* S2 I4 as NOR2(X, r): reset forces S2_XB = 0
MS2_N4 S2_XB S2_X VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MS2_N4R S2_XB r VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MS2_P4 S2_p4 S2_X VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MS2_P4R S2_XB r S2_p4 VDD sg13_lv_pmos w=0.90u l=0.13u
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
