# ---------------------------------------------------------------------------
# seq_switched.sdc  Constraints of the switched block
# ---------------------------------------------------------------------------
current_design seq_switched

# Clock
create_clock -name clk -period 500 [get_ports clk]

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Port delays from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# clear_n is the always-on block's second synchroniser stage, on the same clock.
set_input_delay  {*}$outside -max 20.0 [get_ports clear_n]
set_input_delay  {*}$outside -min 0.1  [get_ports clear_n]
set_output_delay {*}$outside -max 20.0 [all_outputs]
set_output_delay {*}$outside -min 0.0  [all_outputs]
