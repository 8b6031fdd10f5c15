// sec_wpff10_1: soft-error-tolerant flip-flop with wide-error-pulse detection (paper Fig. 6 and 7),
// positive edge, delay elements of 10 inverters.  D1, D2: the two copies of the data.
//   Q:     D1 at the rising CLK edge when D1 == D2; held when the copies disagree (C-element C3).
//   ERROR: N5 ^ N6 = D1 ^ D2 as the master latches see them: follows while CLK is low, held while
//          CLK is high, so it is high for the whole high phase after a capture with D1 != D2.
`timescale 1ns/1ps
`celldefine
/* verilator lint_off LATCH */
module sec_wpff10_1 (D1, D2, CLK, Q, ERROR);
  input D1, D2, CLK;
  output Q, ERROR;
  reg q, err;

  always @(posedge CLK)
    if (D1 == D2) q <= D1;

  always @(D1 or D2 or CLK)
    if (!CLK) err = D1 ^ D2;

  assign Q = q;
  assign ERROR = err;

  specify
    // numbers written by make from the typical Liberty (secells/views/specify.py)
    (posedge CLK => (Q +: D1)) = (0.831, 0.597);
    (D1 => ERROR) = (1.602, 1.621);
    (D2 => ERROR) = (1.599, 1.690);
    $setuphold(posedge CLK, D1, 1.183, -0.753);
    $setuphold(posedge CLK, D2, 1.183, -0.753);
    $width(posedge CLK, 4.137);
    $width(negedge CLK, 4.137);
  endspecify
endmodule
/* verilator lint_on LATCH */
`endcelldefine
