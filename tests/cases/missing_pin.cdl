* pin plan naming a pin the layout does not have
.SUBCKT sec_tglat_1 D GATE Q EN VDD VSS
MN1 gn GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS
