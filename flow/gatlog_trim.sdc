# the bench clock, 1.511 kHz
create_clock -name clk -period 661800 [get_ports clk]

# clk and rst_n come from the SoC's logic, cmp through a kit buffer beside the macro
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk rst_n cmp}]

# cmp comes from a continuous-time comparator and rst_n from the SoC's power-up, neither in step
# with clk. The sequence holds the ramp for half a period before the falling edge that samples
# cmp, and rst_n is released through the two-stage synchroniser, so no clocked path starts at
# either port.
set_false_path -from [get_ports {cmp rst_n}]

# each output drives one kit buffer (sg13g2_buf_1, 2.1 fF) and about 50 um of wire to the macro
set_load 0.012 [all_outputs]

# the replica integrates from the rising edge of integrate to its falling edge, and ramp_reset
# falls as integrate rises, so their delays from the clock set the integration time: 331 ns is
# 0.05 % of f0. The other outputs change at a falling edge and steer the DAC, which then needs
# 311 us of the 331 us before the next rising edge (seven time constants of 45 us). The
# neighbour acts after both clock edges, so each budget is set against both.
set window_budget 331
set step_budget 20000
set window_outputs [get_ports {integrate ramp_reset}]
set step_outputs [get_ports {code[*] half trim_en precharge done}]

set half_period [expr {661800 / 2.0}]
foreach {outputs budget} [list $window_outputs $window_budget $step_outputs $step_budget] {
  set_output_delay -clock clk -max [expr {$half_period - $budget}] $outputs
  set_output_delay -clock clk -max [expr {$half_period - $budget}] -clock_fall -add_delay $outputs
  set_output_delay -clock clk -min 0 -add_delay $outputs
  set_output_delay -clock clk -min 0 -clock_fall -add_delay $outputs
}

# 5 % on every delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
