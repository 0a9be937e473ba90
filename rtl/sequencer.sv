// ---------------------------------------------------------------------------
// sequencer.sv  Wake-up sequencer and clock gate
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

  // Cycle numbers after the synchroniser
  localparam int unsigned LOAD_START_OFF = 6;
  localparam int unsigned VB_START_OFF   = 7;
  localparam int unsigned HOLD_OPEN      = 8;
  localparam int unsigned PLATE_CM_OPEN  = 9;
  localparam int unsigned PLATE_IN_CLOSE = 10;
  localparam int unsigned RESET_RELEASE  = 11;
  localparam int unsigned VALID_ON       = 43;

  // The held gate charge is only trusted for 1 ms (2000 cycles) after HOLD opens.
  localparam int unsigned VALID_OFF      = HOLD_OPEN + 2000;
  localparam int unsigned WIDTH          = 11;
  localparam logic [WIDTH-1:0] LAST      = {WIDTH{1'b1}};

  logic gated_clk;
  logic [1:0] sync;
  logic [WIDTH-1:0] cycle, next_cycle;
  logic load_start_done, vb_start_done, hold_open, plate_cm_open;
  logic plate_in_closed, reset_released, valid_on, valid_off;

  // Clock gate
  sg13g2_lgcp_1 clock_gate (
    .GCLK (gated_clk),
    .CLK  (clk),
    .GATE (en)
  );

  assign clk_comp = gated_clk;

  // Synchroniser and cycle counter
  always_comb begin
    if (!sync[1])
      next_cycle = '0;
    else if (cycle == LAST)
      next_cycle = cycle;
    else
      next_cycle = cycle + 1'b1;
  end

  always_ff @(posedge gated_clk or negedge en) begin
    if (!en) begin
      sync  <= 2'b00;
      cycle <= '0;
    end else begin
      sync  <= {sync[0], 1'b1};
      cycle <= next_cycle;
    end
  end

  // Registered controls
  always_ff @(posedge gated_clk or negedge en) begin
    if (!en) begin
      load_start_done <= 1'b0;
      vb_start_done   <= 1'b0;
      hold_open       <= 1'b0;
      plate_cm_open   <= 1'b0;
      plate_in_closed <= 1'b0;
      reset_released  <= 1'b0;
      valid_on        <= 1'b0;
      valid_off       <= 1'b0;
    end else begin
      load_start_done <= next_cycle >= LOAD_START_OFF;
      vb_start_done   <= next_cycle >= VB_START_OFF;
      hold_open       <= next_cycle >= HOLD_OPEN;
      plate_cm_open   <= next_cycle >= PLATE_CM_OPEN;
      plate_in_closed <= next_cycle >= PLATE_IN_CLOSE;
      reset_released  <= next_cycle >= RESET_RELEASE;
      valid_on        <= next_cycle >= VALID_ON;
      valid_off       <= next_cycle >= VALID_OFF;
    end
  end

  // Outputs
  assign bias_on   = en;
  assign fast_load = en & ~load_start_done;
  assign fast_vb   = en & ~vb_start_done;
  assign hold      = ~hold_open;
  assign plate_cm  = ~plate_cm_open;
  assign plate_in  = plate_in_closed;
  assign reset     = ~reset_released;
  assign valid     = valid_on & ~valid_off;

endmodule
