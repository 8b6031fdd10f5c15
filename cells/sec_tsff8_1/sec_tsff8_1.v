// sec_tsff8_1: time-shifted-output flip-flop (paper Fig. 4), positive edge, delay element of 8 inverters.
// Q = D at the rising CLK edge.  (The hardware needs D stable for the delay element's tau before
// the edge, which the setup time carries; the C-elements are not modelled.)
`timescale 1ns/1ps
`celldefine
module sec_tsff8_1 (D, CLK, Q);
  input D, CLK;
  output Q;
  reg q;

  always @(posedge CLK)
    q <= D;

  assign Q = q;

  specify
    // numbers written by make from the typical Liberty (secells/views/specify.py)
    (posedge CLK => (Q +: D)) = (0.839, 0.601);
    $setuphold(posedge CLK, D, 1.076, 0.000);
    $width(posedge CLK, 4.137);
    $width(negedge CLK, 4.137);
  endspecify
endmodule
`endcelldefine
