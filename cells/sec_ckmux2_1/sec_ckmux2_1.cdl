* sec_ckmux2_1: glitch-free clock multiplexer, X = A0 (S=0) or A1 (S=1), S asynchronous
* Hand-written schematic.  Per clock domain one flip-flop on that clock's falling edge
* (master latch transparent while the clock is high, slave while it is low) holds the
* domain's enable; each domain's next enable is gated by the other domain's enable:
*   en0 <= !S & !en1  at A0 falling     en1 <= S & !en0  at A1 falling
*   X = (A0 & en0) | (A1 & en1) = NAND(NAND(A0, en0), NAND(A1, en1))
* Domain 0 stores en0 on s0b (s0 = !en0); domain 1 is fed !d1 and stores en1 on s1.
.SUBCKT sec_ckmux2_1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* ---- domain 0 (A0) ----
* clock phase c0 = !A0
MN00 c0 A0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP00 c0 A0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* d0 = NOR(S, s1) = !S & !en1
MN01 d0 S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN02 d0 s1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP01 pd0 S VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP02 d0 s1 pd0 VDD sg13_lv_pmos w=0.64u l=0.13u
* master: TG d0 -> m0 while A0=1; m0 -> m0b; clocked feedback while A0=0
MN03 d0 A0 m0 VSS sg13_lv_nmos w=0.42u l=0.13u
MP03 d0 c0 m0 VDD sg13_lv_pmos w=0.42u l=0.13u
MN04 m0b m0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP04 m0b m0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN05 nm0 m0b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN06 m0 c0 nm0 VSS sg13_lv_nmos w=0.42u l=0.13u
MP05 pm0 m0b VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP06 m0 A0 pm0 VDD sg13_lv_pmos w=0.42u l=0.13u
* slave: TG m0b -> s0 while A0=0; s0 -> s0b = en0; clocked feedback while A0=1
MN07 m0b c0 s0 VSS sg13_lv_nmos w=0.42u l=0.13u
MP07 m0b A0 s0 VDD sg13_lv_pmos w=0.42u l=0.13u
MN08 s0b s0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP08 s0b s0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN09 ns0 s0b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN10 s0 A0 ns0 VSS sg13_lv_nmos w=0.42u l=0.13u
MP09 ps0 s0b VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP10 s0 c0 ps0 VDD sg13_lv_pmos w=0.42u l=0.13u
* ---- domain 1 (A1) ----
* clock phase c1 = !A1
MN20 c1 A1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP20 c1 A1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* d1b = NAND(S, s0) = !(S & !en0)
MN21 nd1 S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN22 d1b s0 nd1 VSS sg13_lv_nmos w=0.42u l=0.13u
MP21 d1b S VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP22 d1b s0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* master: TG d1b -> m1 while A1=1; m1 -> m1b; clocked feedback while A1=0
MN23 d1b A1 m1 VSS sg13_lv_nmos w=0.42u l=0.13u
MP23 d1b c1 m1 VDD sg13_lv_pmos w=0.42u l=0.13u
MN24 m1b m1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP24 m1b m1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN25 nm1 m1b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN26 m1 c1 nm1 VSS sg13_lv_nmos w=0.42u l=0.13u
MP25 pm1 m1b VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP26 m1 A1 pm1 VDD sg13_lv_pmos w=0.42u l=0.13u
* slave: TG m1b -> s1 while A1=0 (s1 = en1); s1 -> s1b; clocked feedback while A1=1
MN27 m1b c1 s1 VSS sg13_lv_nmos w=0.42u l=0.13u
MP27 m1b A1 s1 VDD sg13_lv_pmos w=0.42u l=0.13u
MN28 s1b s1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP28 s1b s1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN29 ns1 s1b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN30 s1 A1 ns1 VSS sg13_lv_nmos w=0.42u l=0.13u
MP29 ps1 s1b VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP30 s1 c1 ps1 VDD sg13_lv_pmos w=0.42u l=0.13u
* ---- output: y0 = NAND(A0, en0), y1 = NAND(A1, en1), X = NAND(y0, y1) ----
MN40 y0 s0b na0 VSS sg13_lv_nmos w=0.80u l=0.13u
MN41 na0 A0 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP40 y0 A0 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MP41 y0 s0b VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MN42 y1 s1 na1 VSS sg13_lv_nmos w=0.80u l=0.13u
MN43 na1 A1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP42 y1 A1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MP43 y1 s1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MN44 X y0 nx VSS sg13_lv_nmos w=0.90u l=0.13u
MN45 nx y1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
MP44 X y0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP45 X y1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
