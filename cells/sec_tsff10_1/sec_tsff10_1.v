// sec_tsff10_1: time-shifted-output flip-flop (paper Fig. 4), positive edge, delay element of 10 inverters.
// Q = D at the rising CLK edge.  (The hardware needs D stable for the delay element's tau before
// the edge, which the setup time carries; the C-elements are not modelled.)
`timescale 1ns/1ps
`celldefine
module sec_tsff10_1 (D, CLK, Q);
  input D, CLK;
  output Q;
  reg q;

  always @(posedge CLK)
    q <= D;

  assign Q = q;

  specify
    // provisional numbers until the Liberty exists (make rewrites them): RC-extracted netlist, typ,
    // 50 ps edges, 5 fF on each output; setup = latest D edge before CLK that is still captured;
    // hold and pulse widths not measured (0).
    (posedge CLK => (Q +: D)) = (0.481, 0.391);
    $setuphold(posedge CLK, D, 0.932, 0.000);
    $width(posedge CLK, 0.000);
    $width(negedge CLK, 0.000);
  endspecify
endmodule
`endcelldefine
