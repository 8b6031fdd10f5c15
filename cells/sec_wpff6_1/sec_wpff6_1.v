// sec_wpff6_1: soft-error-tolerant flip-flop with wide-error-pulse detection (paper Fig. 6 and 7),
// positive edge, delay elements of 6 inverters.  D1, D2: the two copies of the data.
//   Q:     D1 at the rising CLK edge when D1 == D2; held when the copies disagree (C-element C3).
//   ERROR: N5 ^ N6 = D1 ^ D2 as the master latches see them: follows while CLK is low, held while
//          CLK is high, so it is high for the whole high phase after a capture with D1 != D2.
`timescale 1ns/1ps
`celldefine
/* verilator lint_off LATCH */
module sec_wpff6_1 (D1, D2, CLK, Q, ERROR);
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
    // provisional numbers until the Liberty exists (make rewrites them): RC-extracted netlist, typ,
    // 50 ps edges, 5 fF on each output; setup = latest D edge before CLK that is still captured;
    // hold and pulse widths not measured (0); D -> ERROR: the rise, used for both edges.
    (posedge CLK => (Q +: D1)) = (0.474, 0.358);
    (D1 => ERROR) = (1.095, 1.095);
    (D2 => ERROR) = (1.095, 1.095);
    $setuphold(posedge CLK, D1, 0.480, 0.000);
    $setuphold(posedge CLK, D2, 0.480, 0.000);
    $width(posedge CLK, 0.000);
    $width(negedge CLK, 0.000);
  endspecify
endmodule
/* verilator lint_on LATCH */
`endcelldefine
