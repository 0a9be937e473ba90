// ---------------------------------------------------------------------------
// seq_always_on.sv  Clock gates, synchroniser and output isolation
// ---------------------------------------------------------------------------

module seq_always_on (
  input  logic clk,
  input  logic en,
  input  logic load_start_done,
  input  logic vb_start_done,
  input  logic hold_open,
  input  logic plate_cm_open,
  input  logic plate_in_closed,
  input  logic reset_released,
  input  logic valid_on,
  input  logic valid_off,
  output logic clk_comp,
  output logic clk_switched,
  output logic clear_n,
  output logic bias_on,
  output logic fast_load,
  output logic fast_vb,
  output logic hold,
  output logic plate_cm,
  output logic plate_in,
  output logic reset,
  output logic valid
);

  logic first_stage, en_n, valid_blocked;

  // Clock gate
  sg13g2_lgcp_1 clock_gate (
    .GCLK (clk_comp),
    .CLK  (clk),
    .GATE (en)
  );

  // Synchroniser, clear_n is its second stage
  always_ff @(posedge clk_comp or negedge en) begin
    if (!en) begin
      first_stage <= 1'b0;
      clear_n     <= 1'b0;
    end else begin
      first_stage <= 1'b1;
      clear_n     <= first_stage;
    end
  end

  // Switched clock gate
  // Opened by the second stage, so the switched flops first see the edge
  // after the one that releases their clear: no recovery or removal race.
  sg13g2_lgcp_1 switched_gate (
    .GCLK (clk_switched),
    .CLK  (clk_comp),
    .GATE (clear_n)
  );

  // Isolation
  // While clear_n is low, every switched input sits in a stack that is cut
  // off, so an input left halfway by a collapsed VDDL draws no crowbar current.
  sg13g2_inv_1   en_inverter    (.Y (en_n),          .A  (en));
  sg13g2_buf_1   bias_buffer    (.X (bias_on),       .A  (en));
  sg13g2_a21oi_1 fast_load_gate (.Y (fast_load),     .A1 (load_start_done), .A2 (clear_n), .B1 (en_n));
  sg13g2_a21oi_1 fast_vb_gate   (.Y (fast_vb),       .A1 (vb_start_done),   .A2 (clear_n), .B1 (en_n));
  sg13g2_nand2_1 hold_gate      (.Y (hold),          .A  (hold_open),       .B  (clear_n));
  sg13g2_nand2_1 plate_cm_gate  (.Y (plate_cm),      .A  (plate_cm_open),   .B  (clear_n));
  sg13g2_and2_1  plate_in_gate  (.X (plate_in),      .A  (plate_in_closed), .B  (clear_n));
  sg13g2_nand2_1 reset_gate     (.Y (reset),         .A  (reset_released),  .B  (clear_n));
  sg13g2_nand2_1 valid_on_gate  (.Y (valid_blocked), .A  (valid_on),        .B  (clear_n));
  sg13g2_nor2_1  valid_gate     (.Y (valid),         .A  (valid_blocked),   .B  (valid_off));

endmodule
