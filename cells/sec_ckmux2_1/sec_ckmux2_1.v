// sec_ckmux2_1: glitch-free clock multiplexer; X follows A0 (S=0) or A1 (S=1).
// Each clock's enable is a flip-flop on that clock's falling edge, fed the select
// gated by the other clock's enable; an enable changes only while its clock is low:
//   en0 <= !S & !en1 @(negedge A0);  en1 <= S & !en0 @(negedge A1).
// No reset: en0/en1 start x and settle after a cycle of each clock (README.md).
`timescale 1ns/1ps
`celldefine
/* verilator lint_off SPECIFYIGN */
module sec_ckmux2_1 (A0, A1, S, X);
  input A0, A1, S;
  output X;
  reg en0, en1;

  always @(negedge A0) en0 <= ~S & ~en1;
  always @(negedge A1) en1 <= S & ~en0;

  assign X = (A0 & en0) | (A1 & en1);

  specify
    (A0 => X) = (0.258, 0.305);
    (A1 => X) = (0.286, 0.329);
  endspecify
endmodule
/* verilator lint_on SPECIFYIGN */
`endcelldefine
