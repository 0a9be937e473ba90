// ---------------------------------------------------------------------------
// seq_switched.sv  Cycle counter and controls on the switched rail
// ---------------------------------------------------------------------------

module seq_switched (
  input  logic clk,
  input  logic clear_n,
  output logic load_start_done,
  output logic vb_start_done,
  output logic hold_open,
  output logic plate_cm_open,
  output logic plate_in_closed,
  output logic reset_released,
  output logic valid_on,
  output logic valid_off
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

  logic [WIDTH-1:0] cycle, next_cycle;

  // Cycle counter
  // clk first rises at cycle 1, one clock after clear_n, so the cleared
  // count is cycle 0 and the release never meets a clock edge here.
  assign next_cycle = (cycle == LAST) ? cycle : cycle + 1'b1;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n)
      cycle <= '0;
    else
      cycle <= next_cycle;
  end

  // Registered controls
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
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

endmodule
