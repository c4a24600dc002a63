###############################################################################
# Created by write_sdc
# Tue Dec 22 00:17:23 2026
###############################################################################
current_design gatlog_trim
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 661800.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[0]}]
set_output_delay 310900.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {code[0]}]
set_output_delay 310900.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {code[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[1]}]
set_output_delay 310900.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {code[1]}]
set_output_delay 310900.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {code[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[2]}]
set_output_delay 310900.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {code[2]}]
set_output_delay 310900.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {code[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[3]}]
set_output_delay 310900.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[3]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {code[3]}]
set_output_delay 310900.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {code[3]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[4]}]
set_output_delay 310900.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[4]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {code[4]}]
set_output_delay 310900.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {code[4]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[5]}]
set_output_delay 310900.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[5]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {code[5]}]
set_output_delay 310900.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {code[5]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {done}]
set_output_delay 310900.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {done}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {done}]
set_output_delay 310900.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {done}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {half}]
set_output_delay 310900.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {half}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {half}]
set_output_delay 310900.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {half}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {integrate}]
set_output_delay 330569.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {integrate}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {integrate}]
set_output_delay 330569.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {integrate}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {precharge}]
set_output_delay 310900.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {precharge}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {precharge}]
set_output_delay 310900.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {precharge}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {ramp_reset}]
set_output_delay 330569.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {ramp_reset}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {ramp_reset}]
set_output_delay 330569.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {ramp_reset}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {trim_en}]
set_output_delay 310900.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {trim_en}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {trim_en}]
set_output_delay 310900.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {trim_en}]
set_false_path\
    -from [list [get_ports {cmp}]\
           [get_ports {rst_n}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0120 [get_ports {done}]
set_load -pin_load 0.0120 [get_ports {half}]
set_load -pin_load 0.0120 [get_ports {integrate}]
set_load -pin_load 0.0120 [get_ports {precharge}]
set_load -pin_load 0.0120 [get_ports {ramp_reset}]
set_load -pin_load 0.0120 [get_ports {trim_en}]
set_load -pin_load 0.0120 [get_ports {code[5]}]
set_load -pin_load 0.0120 [get_ports {code[4]}]
set_load -pin_load 0.0120 [get_ports {code[3]}]
set_load -pin_load 0.0120 [get_ports {code[2]}]
set_load -pin_load 0.0120 [get_ports {code[1]}]
set_load -pin_load 0.0120 [get_ports {code[0]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {cmp}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
###############################################################################
# Design Rules
###############################################################################
