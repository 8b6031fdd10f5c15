// sec_wpffr10_1: sec_wpff10_1 (soft-error-tolerant flip-flop with wide-error-pulse detection, paper
// Fig. 6 and 7, positive edge, delay elements of 10 inverters) with an active-low asynchronous reset.
//   Q:       D1 at the rising CLK edge when D1 == D2; held when the copies disagree (C-element C3).
//   ERROR:   N5 ^ N6 = D1 ^ D2 as the master latches see them: follows while CLK is low, held while
//            CLK is high.
//   RESET_B: 0 clears Q and ERROR at once, whatever CLK does; released while CLK is low, ERROR
//            follows the copies again, released while CLK is high, both stay 0 until CLK falls/rises.
`timescale 1ns/1ps
`celldefine
/* verilator lint_off LATCH */
module sec_wpffr10_1 (D1, D2, CLK, RESET_B, Q, ERROR);
  input D1, D2, CLK, RESET_B;
  output Q, ERROR;
  reg q, err;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) q <= 1'b0;
    else if (D1 == D2) q <= D1;

  always @(D1 or D2 or CLK or RESET_B)
    if (!RESET_B) err = 1'b0;
    else if (!CLK) err = D1 ^ D2;

  assign Q = q;
  assign ERROR = err;

  specify
    // numbers written by make from the typical Liberty (secells/views/specify.py)
    (posedge CLK => (Q +: D1)) = (0.923, 0.632);
    (negedge RESET_B => (Q +: 1'b0)) = (0.489, 0.489);
    (D1 => ERROR) = (1.647, 1.691);
    (D2 => ERROR) = (1.648, 1.769);
    (negedge RESET_B => (ERROR +: 1'b0)) = (0.801, 0.801);
    $setuphold(posedge CLK, D1, 1.183, -0.681);
    $setuphold(posedge CLK, D2, 1.183, -0.610);
    $recovery(posedge RESET_B, posedge CLK, -0.072);
    $removal(posedge RESET_B, posedge CLK, 0.287);
    $width(posedge CLK, 4.137);
    $width(negedge CLK, 4.137);
  endspecify
endmodule
/* verilator lint_on LATCH */
`endcelldefine
