* sec_dualff_1: soft-error-tolerant flip-flop using duplication (paper Fig. 1), positive edge.
* D1, D2: the two copies of the data (from duplicated logic).  Q = D1 = D2 at the rising CLK edge when
* they agree; Q holds when they disagree (the slaves disagree and C2 keeps its value).
* Flat schematic written by hand from Fig. 1 and the Lab CDLs (sec_tglat_1, sec_celem_1) with their
* nets renamed; never derived from the layout.  It is sec_tsff6_1's schematic without the delay
* element, master L2 on D2.  Polarity: latches non-inverting, C1 and C2 inverting:
* n3 = !D1 (= !D2), Q = C2.Y = !n3 = D1.
.SUBCKT sec_dualff_1 D1 D2 CLK Q VDD VSS
*.PININFO D1:I D2:I CLK:I Q:O VDD:B VSS:B
* CK: the shared clock inverter pair CLK -> cn -> c (kit inv_1 sizes, see README)
MCK_N1 cn CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MCK_P1 cn CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MCK_N2 c cn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MCK_P2 c cn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* L1: sec_tglat_1 without its clock inverters, master, transparent while CLK=0 (gp = cn, gn = c)
ML1_NT1 D1 cn L1_X VSS sg13_lv_nmos w=0.50u l=0.13u
ML1_PT1 D1 c L1_X VDD sg13_lv_pmos w=0.64u l=0.13u
ML1_NT2 L1_X c L1_F VSS sg13_lv_nmos w=0.42u l=0.13u
ML1_PT2 L1_X cn L1_F VDD sg13_lv_pmos w=0.42u l=0.13u
ML1_N4 L1_XB L1_X VSS VSS sg13_lv_nmos w=0.50u l=0.13u
ML1_P4 L1_XB L1_X VDD VDD sg13_lv_pmos w=0.74u l=0.13u
ML1_N5 L1_F L1_XB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
ML1_P5 L1_F L1_XB VDD VDD sg13_lv_pmos w=0.42u l=0.13u
ML1_N6 n1 L1_XB VSS VSS sg13_lv_nmos w=0.66u l=0.13u
ML1_P6 n1 L1_XB VDD VDD sg13_lv_pmos w=0.90u l=0.13u
* L2: sec_tglat_1 without its clock inverters, master, transparent while CLK=0 (gp = cn, gn = c)
ML2_NT1 D2 cn L2_X VSS sg13_lv_nmos w=0.50u l=0.13u
ML2_PT1 D2 c L2_X VDD sg13_lv_pmos w=0.64u l=0.13u
ML2_NT2 L2_X c L2_F VSS sg13_lv_nmos w=0.42u l=0.13u
ML2_PT2 L2_X cn L2_F VDD sg13_lv_pmos w=0.42u l=0.13u
ML2_N4 L2_XB L2_X VSS VSS sg13_lv_nmos w=0.50u l=0.13u
ML2_P4 L2_XB L2_X VDD VDD sg13_lv_pmos w=0.74u l=0.13u
ML2_N5 L2_F L2_XB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
ML2_P5 L2_F L2_XB VDD VDD sg13_lv_pmos w=0.42u l=0.13u
ML2_N6 n2 L2_XB VSS VSS sg13_lv_nmos w=0.66u l=0.13u
ML2_P6 n2 L2_XB VDD VDD sg13_lv_pmos w=0.90u l=0.13u
* C1: sec_celem_1 (YN unused)
MC1_PA C1_pm n1 VDD VDD sg13_lv_pmos w=1.24u l=0.13u
MC1_PB n3 n2 C1_pm VDD sg13_lv_pmos w=1.24u l=0.13u
MC1_NB n3 n2 C1_nm VSS sg13_lv_nmos w=0.74u l=0.13u
MC1_NA C1_nm n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MC1_PK n3 n3b VDD VDD sg13_lv_pmos w=0.30u l=0.55u
MC1_NK n3 n3b VSS VSS sg13_lv_nmos w=0.30u l=0.55u
MC1_PO n3b n3 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MC1_NO n3b n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* S1: sec_tglat_1 without its clock inverters, slave, transparent while CLK=1 (gp = c, gn = cn)
MS1_NT1 n3 c S1_X VSS sg13_lv_nmos w=0.50u l=0.13u
MS1_PT1 n3 cn S1_X VDD sg13_lv_pmos w=0.64u l=0.13u
MS1_NT2 S1_X cn S1_F VSS sg13_lv_nmos w=0.42u l=0.13u
MS1_PT2 S1_X c S1_F VDD sg13_lv_pmos w=0.42u l=0.13u
MS1_N4 S1_XB S1_X VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MS1_P4 S1_XB S1_X VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MS1_N5 S1_F S1_XB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MS1_P5 S1_F S1_XB VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MS1_N6 s1 S1_XB VSS VSS sg13_lv_nmos w=0.66u l=0.13u
MS1_P6 s1 S1_XB VDD VDD sg13_lv_pmos w=0.90u l=0.13u
* S2: sec_tglat_1 without its clock inverters, slave, transparent while CLK=1 (gp = c, gn = cn)
MS2_NT1 n3 c S2_X VSS sg13_lv_nmos w=0.50u l=0.13u
MS2_PT1 n3 cn S2_X VDD sg13_lv_pmos w=0.64u l=0.13u
MS2_NT2 S2_X cn S2_F VSS sg13_lv_nmos w=0.42u l=0.13u
MS2_PT2 S2_X c S2_F VDD sg13_lv_pmos w=0.42u l=0.13u
MS2_N4 S2_XB S2_X VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MS2_P4 S2_XB S2_X VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MS2_N5 S2_F S2_XB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MS2_P5 S2_F S2_XB VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MS2_N6 s2 S2_XB VSS VSS sg13_lv_nmos w=0.66u l=0.13u
MS2_P6 s2 S2_XB VDD VDD sg13_lv_pmos w=0.90u l=0.13u
* C2: sec_celem_1 (Y is Q, YN unused)
MC2_PA C2_pm s1 VDD VDD sg13_lv_pmos w=1.24u l=0.13u
MC2_PB Q s2 C2_pm VDD sg13_lv_pmos w=1.24u l=0.13u
MC2_NB Q s2 C2_nm VSS sg13_lv_nmos w=0.74u l=0.13u
MC2_NA C2_nm s1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MC2_PK Q qb VDD VDD sg13_lv_pmos w=0.30u l=0.55u
MC2_NK Q qb VSS VSS sg13_lv_nmos w=0.30u l=0.55u
MC2_PO qb Q VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MC2_NO qb Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
