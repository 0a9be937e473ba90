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
    check_domains(where);
  endtask

  // ---------------------------------------------------------------------------
  // Domain checks
  // ---------------------------------------------------------------------------
  // clear_n is the second synchroniser stage: high from the second gated edge
  // after release. While it is low every control sits at its sleep value and
  // every switched flop is cleared, unless the test has forced the switched
  // outputs to emulate a collapsed VDDL.
  bit collapsed = 0;

  function automatic logic [8:0] sleep_values();
    return {en, en, en, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0};
  endfunction

  function automatic logic [7:0] switched_outputs();
    return {dut.load_start_done, dut.vb_start_done, dut.hold_open, dut.plate_cm_open,
            dut.plate_in_closed, dut.reset_released, dut.valid_on, dut.valid_off};
  endfunction

  task automatic check_domains(input string where);
    if (dut.clear_n !== (en && edges >= 2)) begin
      failures++;
      $display("FAIL %s t=%0t: clear_n=%b after %0d gated edges", where, $time, dut.clear_n, edges);
    end
    if (dut.clear_n !== 1'b1) begin
      if (observed() !== sleep_values()) begin
        failures++;
        $display("FAIL isolation %s t=%0t: got %b want %b with clear_n=%b", where, $time,
                 observed(), sleep_values(), dut.clear_n);
      end
      if (!collapsed && switched_outputs() !== 8'b0) begin
        failures++;
        $display("FAIL clear %s t=%0t: switched flops %b with clear_n=%b", where, $time,
                 switched_outputs(), dut.clear_n);
      end
    end
  endtask

  // The switched clock must never rise within a quarter period of the clear's
  // release, which is the recovery and removal race that the second gate removes.
  realtime clear_released = -1.0e9;

  always @(posedge dut.clear_n) clear_released = $realtime;

  always @(posedge dut.switched.clk) begin
    if (dut.clear_n !== 1'b1 || $realtime - clear_released < PERIOD / 4) begin
      failures++;
      $display("FAIL switched clock t=%0t: edge %0.1f ns after clear released, clear_n=%b",
               $time, $realtime - clear_released, dut.clear_n);
    end
  end

  always @(negedge dut.clear_n) begin
    #1;
    if (dut.clear_n === 1'b0 && !collapsed && switched_outputs() !== 8'b0) begin
      failures++;
      $display("FAIL clear t=%0t: switched flops %b not cleared", $time, switched_outputs());
    end
  end

  // A collapsed VDDL leaves the switched outputs anywhere
  task automatic collapse();
    collapsed = 1;
    force dut.load_start_done = 1'bx;
    force dut.vb_start_done   = 1'bx;
    force dut.hold_open       = 1'bx;
    force dut.plate_cm_open   = 1'b1;
    force dut.plate_in_closed = 1'b1;
    force dut.reset_released  = 1'bx;
    force dut.valid_on        = 1'b1;
    force dut.valid_off       = 1'b0;
  endtask

  task automatic restore();
    release dut.load_start_done;
    release dut.vb_start_done;
    release dut.hold_open;
    release dut.plate_cm_open;
    release dut.plate_in_closed;
    release dut.reset_released;
    release dut.valid_on;
    release dut.valid_off;
    collapsed = 0;
  endtask

  // Mid-cycle samples, 7 ns after the falling edge, so that they never fall
  // in the time step of an EN change
  always @(negedge clk) #7 check("mid-cycle");

  // The comparator clock follows the gate
  bit settled;

  // Judged 1 ns after the edge, so that an EN change in the edge's own time
  // step counts as unsettled whichever of the two the simulator runs first
  always @(posedge clk) begin
    #1;
    settled = en_changed < clock_fell;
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

  real phases[6] = '{0.0, 50.0, 249.0, 250.0, 400.0, 499.5};
  realtime hold_opened = 0.0, valid_dropped = 0.0;

  initial begin
    // Flops start unknown and EN falls from unknown at once, which is the
    // power-on reset
    en = 1'b0;
    reset_test("at start");
    cycles(3);
    reset_test("asleep");

    // Release at several clock phases, one exactly on the rising edge and
    // one 0.5 ns before it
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

    // Switched outputs garbled while asleep and until clear_n rises
    collapse();
    cycles(3);
    release_at(200.0);
    @(posedge dut.clear_n);
    #1 restore();
    cycles(60);
    sleep();
    cycles(3);

    // A long reading: VALID drops 2000 cycles after HOLD opens
    release_at(120.0);
    fork
      begin
        @(negedge hold) hold_opened = $realtime;
        @(negedge valid) valid_dropped = $realtime;
      end
      cycles(2100);
    join_any
    disable fork;
    if (valid_dropped - hold_opened != 2000 * PERIOD) begin
      failures++;
      $display("FAIL VALID dropped %0.1f ns after HOLD opened", valid_dropped - hold_opened);
    end
    cycles(100);
    if (valid !== 1'b0) begin
      failures++;
      $display("FAIL VALID high again after its window");
    end
    sleep();
    cycles(4);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
