* sec_ckgate_1: latch-based integrated clock gate, GCLK = CLK & (GATE latched while CLK=0)
* Hand-written schematic.  A transmission-gate latch, transparent while CLK=0, holds GATE
* on X; a NAND2 of CLK and X and an inverter give GCLK.  CLK itself is the pMOS-side phase
* of the latch, CLKB (one inverter) the other.
.SUBCKT sec_ckgate_1 GATE CLK GCLK VDD VSS
*.PININFO GATE:I CLK:I GCLK:O VDD:B VSS:B
* clock phase: CLKB = !CLK
MN0 CLKB CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 CLKB CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* TG: GATE to X while CLK=0
MNT GATE CLKB X VSS sg13_lv_nmos w=0.42u l=0.13u
MPT GATE CLK X VDD sg13_lv_pmos w=0.64u l=0.13u
* I1: X -> XB
MN1 XB X VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 XB X VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* feedback clocked inverter XB -> X, on while CLK=1
MNF1 nf XB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNF2 X CLK nf VSS sg13_lv_nmos w=0.42u l=0.13u
MPF1 pf XB VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MPF2 X CLKB pf VDD sg13_lv_pmos w=0.42u l=0.13u
* NAND2: G = !(CLK & X)
MN7 G CLK nn VSS sg13_lv_nmos w=0.64u l=0.13u
MN8 nn X VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP7 G CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP8 G X VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* output inverter
MN9 GCLK G VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP9 GCLK G VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
