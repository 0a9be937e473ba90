* ---------------------------------------------------------------------------
* seq_events.spice  Switched logic as an event-driven Icarus model
* ---------------------------------------------------------------------------
* Same pins as the gate-level seq_switched netlist, for the running benches.
* The model is the Yosys netlist of seq_switched compiled by `make seq`. Its
* outputs drive the always-on isolation gates, which stay transistors, so
* every analog block still sees a kit cell's edges and loads. The switched
* rail's own supply current is not drawn in this view.

.subckt seq_switched_events VDD VSS clk clear_n load_start_done vb_start_done hold_open
+ plate_cm_open plate_in_closed reset_released valid_on valid_off

* analog to event, at half the supply
Ain    [clk clear_n] [clk_event clear_event] seq_events_in

* counter and controls
Alogic [clk_event clear_event]
+      [load_event vb_event hold_event plate_cm_event plate_in_event reset_event valid_on_event valid_off_event]
+      seq_events_logic

* event to analog
Aout   [load_event vb_event hold_event plate_cm_event plate_in_event reset_event valid_on_event valid_off_event]
+      [load_start_done vb_start_done hold_open plate_cm_open plate_in_closed reset_released valid_on valid_off]
+      seq_events_out

* Every delay is set here, because XSPICE gives 1 ns to any left out. The
* logic's delay is a kit flip-flop's clock to output at typical, and the
* output edges are those of a small kit gate.
.model seq_events_in    adc_bridge (in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model seq_events_logic d_cosim    (simulation="ivlng" sim_args=["$ROOT/build/seq/seq_switched_events"] delay=250p)
.model seq_events_out   dac_bridge (out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=100p t_fall=100p)

.ends seq_switched_events
