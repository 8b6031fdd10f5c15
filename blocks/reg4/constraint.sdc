# reg4: two clocks into the glitch-free mux, one of them at a time reaches the registers
# through sec_ckmux2_1 and the clock gate sec_ckgate_1.
current_design reg4

set clk_period 10.0
set clk1_period 16.0
set io_pct 0.2

create_clock -name clk0 -period $clk_period  [get_ports clk0]
create_clock -name clk1 -period $clk1_period [get_ports clk1]
# Only one clock reaches the flip-flops at a time (the mux passes A0 or A1): no paths between them.
set_clock_groups -logically_exclusive -group clk0 -group clk1

# en (the clock gate's enable) and rst (synchronous clear) come from either clock's domain.
foreach c {clk0 clk1} {
  set p [get_property [get_clocks $c] period]
  set_input_delay  [expr {$p * $io_pct}] -clock $c -add_delay [get_ports {en rst}]
  set_output_delay [expr {$p * $io_pct}] -clock $c -add_delay [get_ports {q[*]}]
  # error is read at the end of the high phase: a flip-flop's ERROR holds the verdict of the last
  # rising edge while the clock is high and follows the two copies while it is low
  set_output_delay [expr {$p * $io_pct}] -clock $c -clock_fall -add_delay [get_ports error]
}
# The select is asynchronous to both clocks by design (the mux's enables are sampled on each
# clock's own falling edge); its Liberty view has no arc from S.
set_false_path -from [get_ports clk_sel]
