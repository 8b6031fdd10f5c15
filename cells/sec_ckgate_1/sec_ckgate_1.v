// sec_ckgate_1: latch-based integrated clock gate (posedge).
// A latch transparent while CLK is 0 holds GATE; GCLK = CLK & latched enable.
`timescale 1ns/1ps
`celldefine
/* verilator lint_off LATCH */
/* verilator lint_off SPECIFYIGN */
module sec_ckgate_1 (GATE, CLK, GCLK);
  input GATE, CLK;
  output GCLK;
  reg en;

  always @(CLK or GATE)
    if (!CLK) en = GATE;

  assign GCLK = CLK & en;

  specify
    (CLK => GCLK) = (0.257, 0.217);
    $setuphold(posedge CLK, GATE, 0.507, 0.016);
    $width(negedge CLK, 0.852);
  endspecify
endmodule
/* verilator lint_on SPECIFYIGN */
/* verilator lint_on LATCH */
`endcelldefine
