// ---------------------------------------------------------------------------
// sequencer.sv  Wake-up sequencer, always-on and switched domains
// ---------------------------------------------------------------------------

module sequencer (
  input  logic clk,
  input  logic en,
  output logic clk_comp,
  output logic bias_on,
  output logic fast_load,
  output logic fast_vb,
  output logic hold,
  output logic plate_cm,
  output logic plate_in,
  output logic reset,
  output logic valid
);

  wire clk_switched, clear_n;
  wire load_start_done, vb_start_done, hold_open, plate_cm_open;
  wire plate_in_closed, reset_released, valid_on, valid_off;

  // Always-on domain, VDD
  seq_always_on always_on (
    .clk             (clk),
    .en              (en),
    .load_start_done (load_start_done),
    .vb_start_done   (vb_start_done),
    .hold_open       (hold_open),
    .plate_cm_open   (plate_cm_open),
    .plate_in_closed (plate_in_closed),
    .reset_released  (reset_released),
    .valid_on        (valid_on),
    .valid_off       (valid_off),
    .clk_comp        (clk_comp),
    .clk_switched    (clk_switched),
    .clear_n         (clear_n),
    .bias_on         (bias_on),
    .fast_load       (fast_load),
    .fast_vb         (fast_vb),
    .hold            (hold),
    .plate_cm        (plate_cm),
    .plate_in        (plate_in),
    .reset           (reset),
    .valid           (valid)
  );

  // Switched domain, VDDL
  seq_switched switched (
    .clk             (clk_switched),
    .clear_n         (clear_n),
    .load_start_done (load_start_done),
    .vb_start_done   (vb_start_done),
    .hold_open       (hold_open),
    .plate_cm_open   (plate_cm_open),
    .plate_in_closed (plate_in_closed),
    .reset_released  (reset_released),
    .valid_on        (valid_on),
    .valid_off       (valid_off)
  );

endmodule
