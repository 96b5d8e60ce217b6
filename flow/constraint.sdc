# Trim logic constraints

current_design trim_sar

set clock_period 1000.0

# Allow ports and crossings a tenth of a cycle
set port_budget [expr {0.1 * $clock_period}]

set data_inputs [get_ports {comp}]
set asynchronous_inputs [get_ports {start rst_n}]

# Clocks
create_clock -name clk -period $clock_period [get_ports clk]

# Clock the two toggles on sel at the calibration rate, since sel moves far
# more slowly and the period only bounds each toggle's own loop.
create_clock -name sel -period $clock_period [get_ports sel]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Drivers and 10 fF loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Comparator decision
# Time comp from the falling edge of clk, at which the output latch decides.
set_input_delay -clock clk -clock_fall -max $port_budget $data_inputs
set_input_delay -clock clk -clock_fall -min 0.0 $data_inputs

# Trim code and status to the level shifters
set_output_delay -clock clk -max $port_budget [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Asynchronous inputs
# Give start and rst_n an input delay on clk so that every port is clocked,
# then bound start into its synchroniser and rst_n to every register with a
# maximum delay that overrides it, and drop their hold and removal checks,
# since neither is timed to clk.
set_input_delay -clock clk 0.0 $asynchronous_inputs
set_max_delay -ignore_clock_latency -from $asynchronous_inputs $port_budget
set_false_path -hold -from $asynchronous_inputs

# Crossings between sel and clk
# Bound the toggles into their synchronisers and the listening window into
# the toggles, and drop their hold checks, since the two clocks are
# asynchronous.
set_max_delay -ignore_clock_latency -from [get_clocks sel] -to [get_clocks clk] $port_budget
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks sel] $port_budget
set_false_path -hold -from [get_clocks sel] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks sel]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
