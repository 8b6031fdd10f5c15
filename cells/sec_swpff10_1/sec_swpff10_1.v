// sec_swpff10_1: sec_wpff10_1 (soft-error-tolerant flip-flop with wide-error-pulse detection, paper
// Fig. 6 and 7, positive edge, delay elements of 10 inverters) with a scan mux per data copy.
//   SCE = 1: both copies carry SCD, so Q = SCD at the rising CLK edge and ERROR = 0.
//   SCE = 0: Q = D1 at the rising CLK edge when D1 == D2, held when the copies disagree (C3);
//            ERROR = D1 ^ D2 as the master latches see them: follows while CLK is low, held while
//            CLK is high.
`timescale 1ns/1ps
`celldefine
/* verilator lint_off LATCH */
module sec_swpff10_1 (D1, D2, SCD, SCE, CLK, Q, ERROR);
  input D1, D2, SCD, SCE, CLK;
  output Q, ERROR;
  reg q, err;
  wire d1 = SCE ? SCD : D1;
  wire d2 = SCE ? SCD : D2;

  always @(posedge CLK)
    if (d1 == d2) q <= d1;

  always @(d1 or d2 or CLK)
    if (!CLK) err = d1 ^ d2;

  assign Q = q;
  assign ERROR = err;

  specify
    // numbers written by make from the typical Liberty (secells/views/specify.py)
    (posedge CLK => (Q +: D1)) = (0.870, 0.619);
    (D1 => ERROR) = (1.716, 1.756);
    (D2 => ERROR) = (1.726, 1.839);
    (SCE => ERROR) = (1.865, 1.991);
    $setuphold(posedge CLK, D1, 1.327, -0.896);
    $setuphold(posedge CLK, D2, 1.363, -0.932);
    $setuphold(posedge CLK, SCD, 1.578, -0.861);
    $setuphold(posedge CLK, SCE, 1.578, -1.327);
    $width(posedge CLK, 4.137);
    $width(negedge CLK, 4.137);
  endspecify
endmodule
/* verilator lint_on LATCH */
`endcelldefine
