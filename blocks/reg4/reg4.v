// reg4: a four-bit counter of soft-error-tolerant flip-flops (issue 15), for OpenROAD-flow-scripts.
//   clock:  clk0 / clk1 -> sec_ckmux2_1 (select clk_sel, glitch-free) -> sec_ckgate_1 (enable en) -> gclk
//   state:  four sec_wpff10_1; D1 of each from copy1, D2 from copy2 of the same next-state function
//           (q + 1, or 0 while rst is high: a synchronous clear)
//   error:  the four ERROR outputs OR-ed to one pin
// The two copies are separate instances of reg4_next, a module kept as its own hierarchy
// ((* keep_hierarchy *) here and SYNTH_KEEP_MODULES in config.mk), so synthesis cannot share
// their logic; OpenROAD flattens the netlist after synthesis and never merges logic.
// Our cells are instantiated by name with (* keep *); everything else is mapped to kit cells.
module reg4 (clk0, clk1, clk_sel, en, rst, q, error);
  input clk0, clk1, clk_sel, en, rst;
  output [3:0] q;
  output error;

  wire mclk, gclk;
  wire [3:0] d1, d2, err;

  (* keep *) sec_ckmux2_1 u_ckmux (.A0(clk0), .A1(clk1), .S(clk_sel), .X(mclk));
  (* keep *) sec_ckgate_1 u_ckgate (.GATE(en), .CLK(mclk), .GCLK(gclk));

  (* keep_hierarchy *) reg4_next copy1 (.q(q), .rst(rst), .d(d1));
  (* keep_hierarchy *) reg4_next copy2 (.q(q), .rst(rst), .d(d2));

  (* keep *) sec_wpff10_1 u_ff0 (.D1(d1[0]), .D2(d2[0]), .CLK(gclk), .Q(q[0]), .ERROR(err[0]));
  (* keep *) sec_wpff10_1 u_ff1 (.D1(d1[1]), .D2(d2[1]), .CLK(gclk), .Q(q[1]), .ERROR(err[1]));
  (* keep *) sec_wpff10_1 u_ff2 (.D1(d1[2]), .D2(d2[2]), .CLK(gclk), .Q(q[2]), .ERROR(err[2]));
  (* keep *) sec_wpff10_1 u_ff3 (.D1(d1[3]), .D2(d2[3]), .CLK(gclk), .Q(q[3]), .ERROR(err[3]));

  assign error = |err;
endmodule

// One copy of the next-state function.
(* keep_hierarchy *)
module reg4_next (q, rst, d);
  input [3:0] q;
  input rst;
  output [3:0] d;
  assign d = rst ? 4'd0 : q + 4'd1;
endmodule
