# OVECIM controller constraints

current_design ovecim_ctrl

# define the clock
create_clock -name clk -period 10 [get_ports clk]

# group the ports
set commands [get_ports {rst cmd_valid cmd_op[*] cmd_wb2 cmd_addr[*] cmd_data[*] cmd_x[*]}]
set macro_pins [get_ports {we re ce wb2 addr[*] d[*] x[*]}]
set macro_sum [get_ports {macv[*]}]
set macro_read [get_ports {q[*]}]
set results [get_ports {cmd_ready macv_valid macv_out[*] q_valid q_out[*] cmd_error}]

# model drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $commands $macro_sum $macro_read]
set_load 0.010 [concat $macro_pins $results]

# The mode pins charge a mode line that runs to all eight gbl_io, so they
# carry about three times the load of an address or data pin.
set_load 0.030 [get_ports {we re ce}]

# The macro's clk is taken to arrive with the registers' clock, so every port
# budget counts from the tree's mean arrival once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# take commands from the system's flip-flops
set_input_delay {*}$outside -max 2.0 $commands
set_input_delay {*}$outside -min 0.1 $commands

# settle the macro pins within 0.5 ns and hold them to the next edge
set_output_delay {*}$outside -max 9.5 $macro_pins
set_output_delay {*}$outside -min 0.0 $macro_pins

# take macv at 7.8 ns, held 0.3 ns past the edge
# The slowest macv bit settles 7.73 ns after the edge at slow, in a 1-bit
# compute whose carry runs through all of add4_14t (LBL valid 2.89 ns plus
# 4.84 ns from the latest LBL to MACV settled), within the 7 ns that the
# specification gives from LBL valid.
set_input_delay {*}$outside -max 7.8 $macro_sum
set_input_delay {*}$outside -min 0.3 $macro_sum

# take q at 6.4 ns, held 0.3 ns past the edge
set_input_delay {*}$outside -max 6.4 $macro_read
set_input_delay {*}$outside -min 0.3 $macro_read

# send results to the system's flip-flops
set_output_delay {*}$outside -max 2.0 $results
set_output_delay {*}$outside -min 0.0 $results

# derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
