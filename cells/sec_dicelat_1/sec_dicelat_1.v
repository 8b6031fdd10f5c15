// sec_dicelat_1: DICE latch (dual interlocked storage cell), high enable.
// Q follows D while GATE is 1 and holds while GATE is 0.
`timescale 1ns/1ps
`celldefine
module sec_dicelat_1 (D, GATE, Q);
  input D, GATE;
  output Q;
  reg q;

  always @(D or GATE)
    if (GATE) q = D;

  assign Q = q;

  specify
    (D => Q) = (0.339, 0.451);
    (posedge GATE => (Q +: D)) = (0.329, 0.386);
    $setuphold(negedge GATE, D, 0.620, -0.523);
    $width(posedge GATE, 0.852);
  endspecify
endmodule
`endcelldefine
