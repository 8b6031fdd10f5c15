// sec_celem_1: inverting C-element with weak keeper (paper Fig. 2, Table 1).
// A=B=0 -> Y=1; A=B=1 -> Y=0; A!=B -> Y holds.  YN = !Y (keeper's outside inverter).
`timescale 1ns/1ps
`celldefine
/* verilator lint_off LATCH */
/* verilator lint_off SPECIFYIGN */
module sec_celem_1 (A, B, Y, YN);
  input A, B;
  output Y, YN;
  reg y;

  always @(A or B)
    if (A == B) y = ~A;      // equal inputs: invert; mixed inputs: hold

  assign Y = y;
  assign YN = ~y;

  specify
    (A => Y) = (0.455, 0.296);
    (B => Y) = (0.474, 0.316);
    (A *> YN) = (0.358, 0.380);
    (B *> YN) = (0.373, 0.401);
  endspecify
endmodule
/* verilator lint_on SPECIFYIGN */
/* verilator lint_on LATCH */
`endcelldefine
