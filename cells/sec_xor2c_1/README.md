# sec_xor2c_1 — XOR with true and complement inputs (Lab 4)

`X = A ^ B`, with `A_N = !A` and `B_N = !B` (the paper's Fig. 7: the capstone feeds it
N5, N5-bar, N6, N6-bar, the C-elements' keeper nodes).  Any other input combination is
illegal: the Verilog model then gives `x`.

One static CMOS stage, 8 transistors (nMOS 0.74/0.13, pMOS 1.12/0.13):

    pull-down (X=0 when A==B):  series(A, B) || series(A_N, B_N)
    pull-up   (X=1 when A!=B):  series(A, B_N) || series(A_N, B)

Layout: four straight gates A | B | A_N | B_N, each shared by one nMOS and one pMOS, in
6 sites (2.88 x 3.78 um = 10.89 um2, 0.75 of sg13g2_xor2_1's 8 sites / 14.52 um2).
The pMOS pairs share VDD and X; their far node p1 closes over the cell in Metal2. The
nMOS contacts stop low (one cut each) so that the four input pin bars fit on the
band rows y = 1.26/1.68 on tracks x = 0.48 (A), 0.96 (B), 1.44 (A_N), 2.40 (B_N); X is a
wall on track 1.92.

## No output inverter

An output inverter (with the networks swapped to give XNOR inside) was left out:

- **Drive.** The stage already drives X through at most two transistors in series,
  nMOS 0.74 and pMOS 1.12 wide: the same stacks as sg13g2_xor2_1's own output stage
  (MN3/MN4 and MP3 with MP2||MP4).  An inverter would buy nothing at _1 strength.
  Extracted, typical corner (our characterizer, A and A_N switching together), at the
  kit's table points slew 0.097 ns / load 23.4 fF and 0.174 ns / 39 fF:
  A->X rise 220 / 342 ps, fall 178 / 283 ps; the kit Liberty gives xor2_1 A->X rise
  224-242 / 343-357 ps, fall 176-179 / 236-276 ps.  Equal within a few percent, except
  the heavier-load fall (kit 236-276 ps, ours 283 ps), where the kit's
  single-nMOS path (MN2) sometimes pulls down.
- **Area and input load.** Two more devices would need at least one more site.  Each
  input sees one nMOS and one pMOS gate: 3.7-4.1 fF per pin (kit xor2_1: A 5.7 fF,
  B 5.1 fF).  That matters here: A_N and B_N come from the C-elements' *weak, long-channel*
  keeper inverters, so the lightest load on those nodes is the better choice.
- **Cost.** With an inverter or without, X follows the input pairs directly, so
  skew between a true and a complement input reaches X: while A and A_N are both 1, X is
  pulled to 0; while both are 0, X is pulled to 1 (never floating, never fighting).
  The keeper nodes switch one keeper-inverter delay apart, so the capstone must not
  act on ERROR glitches of that length; that is the capstone's check, not this cell's.
