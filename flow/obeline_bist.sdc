current_design obeline_bist

# fast mode; the timing script sets 20 ns and 10 ns to time low-voltage mode at 50 MHz
if {![info exists bist_period_ns]} { set bist_period_ns 10.0 }
if {![info exists bist_access_ns]} { set bist_access_ns 4.0 }
set chip_budget_ns [expr {0.2 * $bist_period_ns}]

create_clock -name clk -period $bist_period_ns [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set chip_inputs [get_ports {rst_n ce we lv a[*] d[*] start lv_mode background[*]}]
set chip_outputs [get_ports {busy done fail fail_addr[*] fail_element[*]}]
set macro_inputs [get_ports {macro_ce macro_we macro_lv macro_a[*] macro_d[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $chip_inputs [get_ports {macro_q[*]}]]
set_load 0.010 [concat $chip_outputs $macro_inputs]

# the macro's q: valid one access time after clk, and taken as able to move right at the edge
set_input_delay -clock clk -max $bist_access_ns [get_ports {macro_q[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {macro_q[*]}]

# the macro's inputs: the low-voltage setup budget of 0.7 ns, above the measured 0.50 ns, and a
# hold of 0.3 ns, above the measured 0.20 ns (low-voltage mode at ss)
set_output_delay -clock clk -max 0.7 $macro_inputs
set_output_delay -clock clk -min -0.3 $macro_inputs

# The chip's own signals already meet the macro's 0.3 ns hold without this block, so they are
# given 0.3 ns as their earliest arrival, and the multiplexer only adds to it.
set_input_delay -clock clk -max $chip_budget_ns $chip_inputs
set_input_delay -clock clk -min 0.3 $chip_inputs
set_output_delay -clock clk -max $chip_budget_ns $chip_outputs
set_output_delay -clock clk -min 0.0 $chip_outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
