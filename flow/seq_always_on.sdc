# ---------------------------------------------------------------------------
# seq_always_on.sdc  Constraints of the always-on block
# ---------------------------------------------------------------------------
current_design seq_always_on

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

set controls [get_ports {load_start_done vb_start_done hold_open plate_cm_open
                         plate_in_closed reset_released valid_on valid_off}]
set isolated [get_ports {clear_n bias_on fast_load fast_vb hold plate_cm
                         plate_in reset valid}]

set_input_delay  {*}$outside -max 20.0 $controls
set_input_delay  {*}$outside -min 0.1  $controls
set_output_delay {*}$outside -max 20.0 $isolated
set_output_delay {*}$outside -min 0.0  $isolated

# en is asynchronous. It is bounded without clock latency and has no hold
# check, because the synchroniser and the clock gate catch it at any time.
set_max_delay 50.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
