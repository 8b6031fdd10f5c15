* a schematic with a device line that does not parse
.SUBCKT sec_bad A Y VDD VSS
MN0 Y A VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
