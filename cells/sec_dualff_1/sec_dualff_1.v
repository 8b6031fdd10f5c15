// sec_dualff_1: soft-error-tolerant flip-flop using duplication (paper Fig. 1), positive edge.
// D1, D2: the two copies of the data (from duplicated logic).
//   Q: D1 at the rising CLK edge when D1 == D2; held when the copies disagree (C-element C2 sees
//      its two slaves disagree and keeps its value).  The C-elements are not modelled otherwise.
`timescale 1ns/1ps
`celldefine
module sec_dualff_1 (D1, D2, CLK, Q);
  input D1, D2, CLK;
  output Q;
  reg q;

  always @(posedge CLK)
    if (D1 == D2) q <= D1;

  assign Q = q;

  specify
    // numbers written by make from the typical Liberty (secells/views/specify.py)
    (posedge CLK => (Q +: D1)) = (0.862, 0.600);
    $setuphold(posedge CLK, D1, 0.266, -0.266);
    $setuphold(posedge CLK, D2, 0.290, -0.314);
    $width(posedge CLK, 4.137);
    $width(negedge CLK, 4.137);
  endspecify
endmodule
`endcelldefine
