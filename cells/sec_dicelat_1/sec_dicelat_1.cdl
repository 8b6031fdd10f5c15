* sec_dicelat_1: DICE latch, high enable (Lab 7 reference)
* Hand-written schematic: the dual interlocked storage cell of Calin, Nicolaidis and Velazco
* (IEEE Trans. Nucl. Sci. 43(6), 1996) as a D latch.  Q follows D while GATE=1, holds while GATE=0.
* Ring: node Xi is pulled up by a pMOS gated by X(i-1) and pulled down by an nMOS gated by X(i+1).
.SUBCKT sec_dicelat_1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
* write drivers: I1 gives dn = !D; I3 and I2 give dt = D.  dt is not taken from dn: a driver
* writing 1 loses to the ring's nMOS until the other driver's 0 has flipped the ring, so neither
* driver may wait for the other's output.
MN1 dn D VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP1 dn D VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN3 dx D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 dx D VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN2 dt dx VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP2 dt dx VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* access nMOS, open while GATE=1: dt onto X1 and X3, dn onto X2 and X4
MNA1 X1 GATE dt VSS sg13_lv_nmos w=0.58u l=0.13u
MNA3 X3 GATE dt VSS sg13_lv_nmos w=0.58u l=0.13u
MNA2 X2 GATE dn VSS sg13_lv_nmos w=0.58u l=0.13u
MNA4 X4 GATE dn VSS sg13_lv_nmos w=0.58u l=0.13u
* the interlocked ring
MPR1 X1 X4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MNR1 X1 X2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPR2 X2 X1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MNR2 X2 X3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPR3 X3 X2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MNR3 X3 X4 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPR4 X4 X3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MNR4 X4 X1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* IQ: output inverter X4 -> Q (X4 = !D)
MNQ Q X4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPQ Q X4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
