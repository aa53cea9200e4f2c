# ---------------------------------------------------------------------------
# constraint.sdc  clock, ports and derate of the sequencer
# ---------------------------------------------------------------------------
current_design sequencer

set clock_period 20.0
set port_share   0.2

create_clock -name clk -period $clock_period [get_ports clk]

# Ports
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  [expr {$clock_period * $port_share}] -clock clk $inputs
set_output_delay [expr {$clock_period * $port_share}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
