// ---------------------------------------------------------------------------
// sequencer_tb.sv  Self-checking testbench for the sequencer
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 500.0;

  logic clk = 1'b0;
  logic en;
  wire  clk_comp, bias_on, fast_load, fast_vb, hold, plate_cm, plate_in, reset, valid;

  int failures       = 0;
  int reset_unknowns = 0;
  int checks         = 0;

  sequencer dut (
    .clk       (clk),
    .en        (en),
    .clk_comp  (clk_comp),
    .bias_on   (bias_on),
    .fast_load (fast_load),
    .fast_vb   (fast_vb),
    .hold      (hold),
    .plate_cm  (plate_cm),
    .plate_in  (plate_in),
    .reset     (reset),
    .valid     (valid)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------
  // Counts the gated rising edges since release. An EN edge inside the low
  // phase before a clock edge may or may not open the gate for that edge, so
  // the count follows the gated clock and the gate itself is checked apart.
  int      edges       = 0;
  realtime en_changed  = -1.0;
  realtime clock_fell  = 0.0;

  always @(en) en_changed = $realtime;
  always @(negedge clk) clock_fell = $realtime;

  always @(posedge clk_comp) if (en) edges = edges + 1;
  always @(negedge en) edges = 0;

  function automatic int model_cycle();
    return edges - 2;
  endfunction

  function automatic logic [8:0] expected();
    int  c;
    bit  running;
    c       = model_cycle();
    running = en && edges >= 2;
    return {
      en,                                             // bias_on
      en && !(running && c >= 6),                     // fast_load
      en && !(running && c >= 7),                     // fast_vb
      !(running && c >= 8),                           // hold
      !(running && c >= 9),                           // plate_cm
      running && c >= 10,                             // plate_in
      !(running && c >= 11),                          // reset
      running && c >= 43 && c < 2008,                 // valid
      1'b0
    };
  endfunction

  function automatic logic [8:0] observed();
    return {bias_on, fast_load, fast_vb, hold, plate_cm, plate_in, reset, valid, 1'b0};
  endfunction

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  task automatic check(input string where);
    logic [8:0] want, got;
    want = expected();
    got  = observed();
    checks++;
    if ($isunknown(got) || $isunknown(clk_comp)) begin
      failures++;
      $display("FAIL %s t=%0t: unknown output %b clk_comp=%b", where, $time, got, clk_comp);
    end else if (got !== want) begin
      failures++;
      $display("FAIL %s t=%0t cycle=%0d: got %b want %b (bias fl fv hold pcm pin rst valid)",
               where, $time, model_cycle(), got, want);
    end
    if (plate_in && (hold || plate_cm)) begin
      failures++;
      $display("FAIL %s t=%0t: PLATE_IN closed while HOLD=%b PLATE_CM=%b", where, $time, hold, plate_cm);
    end
  endtask

  // Mid-cycle samples, 7 ns after the falling edge, so that they never fall
  // in the time step of an EN change
  always @(negedge clk) #7 check("mid-cycle");

  // The comparator clock follows the gate
  bit settled;

  always @(posedge clk) begin
    settled = en_changed < clock_fell;
    #1;
    if (settled && clk_comp !== en) begin
      failures++;
      $display("FAIL clock gate t=%0t: clk_comp=%b en=%b", $time, clk_comp, en);
    end
  end

  always @(clk_comp) if (clk_comp === 1'b1 && clk !== 1'b1) begin
    failures++;
    $display("FAIL clock gate t=%0t: clk_comp high while clk low", $time);
  end

  task automatic reset_test(input string where);
    logic [8:0] got;
    #1;
    got = observed();
    if ($isunknown(got) || $isunknown(clk_comp)) begin
      reset_unknowns++;
      $display("FAIL reset %s t=%0t: unknown output %b clk_comp=%b", where, $time, observed(), clk_comp);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Scenarios
  // ---------------------------------------------------------------------------
  task automatic release_at(input real phase_ns);
    @(posedge clk);
    if (phase_ns > 0) #(phase_ns);
    en = 1'b1;
    #1 check("after release");
  endtask

  task automatic sleep();
    en = 1'b0;
    reset_test("after EN falls");
    check("after EN falls");
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  real phases[5] = '{0.0, 50.0, 249.0, 250.0, 400.0};

  initial begin
    // EN falls from unknown at start, which is the power-on reset
    en = 1'b0;
    reset_test("at start");
    cycles(3);
    reset_test("asleep");

    // Release at several clock phases, one exactly on the rising edge
    foreach (phases[i]) begin
      release_at(phases[i]);
      cycles(60);
      sleep();
      cycles(3);
    end

    // EN falls between HOLD and PLATE_IN, then a second release
    release_at(100.0);
    cycles(11);
    sleep();
    #120;
    en = 1'b1;
    #1 check("second release");
    cycles(60);

    // EN falls during a reading, and a pulse shorter than a clock
    sleep();
    #100;
    en = 1'b1;
    #150;
    sleep();
    cycles(2);
    release_at(300.0);
    cycles(100);
    sleep();
    cycles(2);

    // A long reading: VALID drops 1 ms after HOLD opens
    release_at(120.0);
    cycles(2100);
    if (valid !== 1'b0) begin
      failures++;
      $display("FAIL VALID still high after 1 ms");
    end
    sleep();
    cycles(4);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
