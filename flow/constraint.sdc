# ltadc_seq constraints, fast mode (4 MHz, both clock edges)

source /opt/signoff/sdc.tcl

create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers, loads and derate
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
# A pin's 10 fF or the two CDACs' driver gates with their wiring, whichever is larger.
set_load 0.02 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival clk]

# RST_N, START and SPEED come from logic clocked by CLK outside the converter. We give it a
# fifth of the period for its clock-to-output and wiring, and at least 1 ns.
set_input_delay {*}$outside -max 50 [get_ports {rst_n start speed}]
set_input_delay {*}$outside -min 1 [get_ports {rst_n start speed}]

# The comparators decide about 20 ns after the comparator clock edge that we launch, the
# coarse one on the rise and the fine one on the fall. 5 ns more covers our own launch and
# the wiring. The SR latches hold the last decision until then.
set_input_delay {*}$outside -max 25 [get_ports cmp_coarse]
set_input_delay {*}$outside -min 2 [get_ports cmp_coarse]
set_input_delay {*}$outside -clock_fall -max 25 [get_ports cmp_fine]
set_input_delay {*}$outside -clock_fall -min 2 [get_ports cmp_fine]

# Every output must settle within 10 ns of the edge that launched it, so the switches and
# comparators get the remaining 115 ns of each half cycle. Outputs are launched on both
# edges, so each is checked against the next edge of either kind.
set_output_delay {*}$outside -max 115 [all_outputs]
set_output_delay {*}$outside -clock_fall -add_delay -max 115 [all_outputs]
set_output_delay {*}$outside -add_delay -min 0 [all_outputs]
set_output_delay {*}$outside -clock_fall -add_delay -min 0 [all_outputs]
