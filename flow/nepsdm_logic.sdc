# Q ARRIVAL FROM THE CORE
# From the q timing testbench at tt, ss_cold, ss_hot and ff_hot (schematic),
# whose rows q_delay and q_hold hold these bounds: decisions at least 1/8 LSB
# from a threshold reach q 1.68 to 3.53 ns after the falling edge, and q[3]
# changes 1.11 to 1.97 ns after the rising edge that releases the core, in
# that cycle's phase 1. A decision nearer a threshold resolves later and can
# pass the 4.0 ns below at the slow corners; the flow's worst setup slack,
# 45.5 ns at the slow corner in the CI run at de945e9, covers it.
set q_after_fall_max 4.0            ;# ns after the falling clk edge
set q_after_rise_min 1.0            ;# ns after the rising clk edge

# CLOCK
create_clock -name clk -period 100 [get_ports clk]

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORT DELAYS
# Port budgets count from the clock's mean arrival at the registers, which
# at_mean_arrival gives once ::clock_tree_built is set (plain -clock before).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The logic reset is asynchronous. Its delay keeps recovery and removal at
# the reset synchroniser timed.
set controls [get_ports {reset rst cal calcode[*] g[*] c[*] a2[*] a2neg trim}]
set table_inputs [get_ports {table_address[*] table_write table_write_data[*]}]
set_input_delay {*}$outside -max 20 [concat $controls $table_inputs]
set_input_delay {*}$outside -min 0 [concat $controls $table_inputs]

# The comparators latch as phase 1 ends, so decisions move q after the
# falling edge; the sign latch's change at the release comes soonest after a
# rising edge, which sets the hold. The core takes clk from the same pin, so
# q counts from the port's edge and not from the tree's arrival.
set_input_delay -clock clk -clock_fall -max $q_after_fall_max [get_ports {q[*]}]
set_input_delay -clock clk -min $q_after_rise_min -add_delay [get_ports {q[*]}]

set_output_delay {*}$outside -max 20 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
