// tb_reg4: gate-level simulation of the routed reg4 (6_final.v) in Icarus, with our cells'
// Verilog models (build/dist/secells/verilog/secells.v) and the kit's (sg13g2_stdcell.v).
// Zero-delay functional simulation: the kit's models carry 0.0 delays and our specify
// numbers are not applied without -gspecify (run by secells/flow/reg4.py, see the README).
//
// clk0: 10 ns, clk1: 16 ns, not aligned; both start high (the mux's enables settle after a
// falling edge of each, see cells/sec_ckmux2_1/README.md).  Every check prints one line
//   CHECK <name> PASS|FAIL <detail>
// and the run ends with  RESULT PASS|FAIL <passed>/<checks>.
`timescale 1ns/10ps
module tb_reg4;
  reg clk0 = 1, clk1 = 1, clk_sel = 0, en = 1, rst = 1;
  wire [3:0] q;
  wire error;

  reg4 dut (.clk0(clk0), .clk1(clk1), .clk_sel(clk_sel), .en(en), .rst(rst), .q(q), .error(error));

  always #5 clk0 = ~clk0;
  initial begin #3; forever #8 clk1 = ~clk1; end

  integer checks = 0, passed = 0;
  task check(input [8*32-1:0] name, input ok, input [8*100-1:0] detail);
    begin
      checks = checks + 1;
      if (ok) passed = passed + 1;
      $display("CHECK %0s %s %0s", name, ok ? "PASS" : "FAIL", detail);
    end
  endtask

  // the gated clock inside the block (the clock gate's output pin; its name survives the flow)
  wire gclk = dut.u_ckgate.GCLK;

  // no runt pulse on the gated clock: every high or low phase lasts at least 5 ns (clk0's half period)
  real t_edge = 0, min_pulse = 1e9;
  reg armed = 0, seen_edge = 0;
  always @(gclk) begin
    if (armed && seen_edge && $realtime - t_edge < min_pulse) min_pulse = $realtime - t_edge;
    t_edge = $realtime;
    seen_edge = armed;
  end
  integer gclk_rises = 0;
  always @(posedge gclk) gclk_rises = gclk_rises + 1;

  // ERROR may be high only between an injected fault and the falling edge that follows its release
  reg inject_window = 0;
  integer error_outside = 0;
  always @(error) if (armed && error !== 1'b0 && !inject_window) error_outside = error_outside + 1;

  integer qa, qb, n0, i, expect_q;
  reg dv;
  reg [8*100-1:0] msg;

  initial begin
    $dumpfile("tb_reg4.vcd");
    $dumpvars(0, tb_reg4);
    // synchronous clear for five clk0 cycles, released while clk0 is low
    repeat (5) @(posedge clk0);
    @(negedge clk0); #1 rst = 0;
    armed = 1;
    check("reset_clears", q === 4'd0, "q = 0 after the synchronous clear");

    // 1. count on clk0
    repeat (12) @(posedge clk0);
    @(negedge clk0);
    $sformat(msg, "12 clk0 edges: q = %0d (expect 12)", q);
    check("count_clk0", q === 4'd12, msg);

    // 2. switch to clk1 in the middle of the run (S changes while both clocks run)
    #2 clk_sel = 1;
    qa = q;
    repeat (3) @(posedge clk1);            // the switch takes one to two cycles of each clock
    @(negedge clk1);
    qb = q;
    $sformat(msg, "q advanced %0d during the switch (0..3)", (qb - qa + 16) % 16);
    check("switch_to_clk1", ((qb - qa + 16) % 16) <= 3 && q !== 4'bx, msg);
    n0 = gclk_rises;
    repeat (10) @(posedge clk1);
    @(negedge clk1);
    $sformat(msg, "10 clk1 edges: q %0d -> %0d, %0d gated-clock edges", qb, q, gclk_rises - n0);
    check("count_clk1", q === (qb + 10) % 16 && gclk_rises - n0 == 10, msg);

    // 3. enable low: the register stops, the gated clock stays low
    #2 en = 0;
    qa = q;
    n0 = gclk_rises;
    repeat (5) @(posedge clk1);
    @(negedge clk1);
    $sformat(msg, "5 clk1 cycles with en = 0: q %0d -> %0d, %0d gated-clock edges", qa, q, gclk_rises - n0);
    check("stop_enable_low", q === qa && gclk_rises == n0 && gclk === 1'b0, msg);
    #2 en = 1;
    repeat (4) @(posedge clk1);
    @(negedge clk1);
    $sformat(msg, "en = 1 again, 4 clk1 edges: q %0d -> %0d", qa, q);
    check("resume_enable_high", q === (qa + 4) % 16, msg);

    // 4. back to clk0, mid-run
    #2 clk_sel = 0;
    repeat (4) @(posedge clk0);
    @(negedge clk0);
    qb = q;
    n0 = gclk_rises;
    repeat (8) @(posedge clk0);
    @(negedge clk0);
    $sformat(msg, "8 clk0 edges after switching back: q %0d -> %0d", qb, q);
    check("count_clk0_again", q === (qb + 8) % 16 && gclk_rises - n0 == 8, msg);

    // 5. one data copy of one bit forced wrong across a clock edge: ERROR for that cycle,
    //    the bit holds (the copies disagree), the other bits count; no ERROR before or after.
    //    Injected on an edge where bit 1 would toggle (q[0] = 1), so the hold shows.
    while (q[0] !== 1'b1) @(negedge clk0);
    qa = q;
    #1 dv = dut.u_ff1.D1;
    inject_window = 1;
    force dut.u_ff1.D1 = ~dv;
    @(posedge clk0);
    #2;
    expect_q = ((qa + 1) % 16 & 4'b1101) | (qa & 4'b0010);
    $sformat(msg, "D1 of bit 1 forced to %0d: ERROR = %b, q %0d -> %0d (expect %0d)", ~dv, error, qa, q, expect_q);
    check("error_on_forced_copy", error === 1'b1 && q === expect_q[3:0], msg);
    release dut.u_ff1.D1;
    @(negedge clk0);
    #1 inject_window = 0;
    $sformat(msg, "after the release and the next falling edge: ERROR = %b", error);
    check("error_clears", error === 1'b0, msg);
    qb = q;
    repeat (3) @(posedge clk0);
    @(negedge clk0);
    $sformat(msg, "3 more clk0 edges: q %0d -> %0d", qb, q);
    check("counts_after_error", q === (qb + 3) % 16, msg);

    // 6. both copies of bit 1 forced to the same wrong value across an edge: they agree, so the
    //    flip-flop takes it and ERROR stays low (the copies cannot tell a common-mode error)
    while (q[0] !== 1'b1) @(negedge clk0);
    qa = q;
    #1 dv = dut.u_ff1.D1;
    force dut.u_ff1.D1 = ~dv;
    force dut.u_ff1.D2 = ~dv;
    @(posedge clk0);
    #2;
    expect_q = ((qa + 1) % 16 & 4'b1101) | ({30'b0, ~dv, 1'b0});
    $sformat(msg, "D1 and D2 of bit 1 forced to %0d: ERROR = %b, q %0d -> %0d (expect %0d)", ~dv, error, qa, q, expect_q);
    check("no_error_on_agreeing_copies", error === 1'b0 && q === expect_q[3:0], msg);
    release dut.u_ff1.D1;
    release dut.u_ff1.D2;

    // the copies agree everywhere else: ERROR stayed low through counting, switching and gating
    $sformat(msg, "ERROR high outside the injected cycle: %0d times", error_outside);
    check("no_error_when_copies_agree", error_outside == 0, msg);
    $sformat(msg, "shortest gated-clock phase %0.2f ns (clk0 half period 5 ns)", min_pulse);
    check("gated_clock_glitch_free", min_pulse >= 5.0 - 0.01, msg);

    $display("RESULT %s %0d/%0d", passed == checks ? "PASS" : "FAIL", passed, checks);
    $finish;
  end

  initial begin #5000; $display("RESULT FAIL timeout"); $finish; end
endmodule
