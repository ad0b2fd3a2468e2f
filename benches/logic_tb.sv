`timescale 1ns / 1ps

module tiamesh_logic_tb;

  localparam int  CORE_CYCLES = 1;
  localparam real PERIOD = 10.0;               // 100 MHz
  localparam real GATE_DELAY = 1.0;            // PD or a gated clock edge to the outputs
  localparam real SAME_STEP = 0.001;           // allows for a race within one time step
  localparam real SETTLED_HOLD = 2.0;          // READY held this long ends on settled swings
  localparam real SWING_LIMIT_DB = 1.0;
  localparam real PHASE_LIMIT_DEG = 1.0;

  logic PD;  // driven from x, so that power-up is a reset edge
  logic CLK = 1'b0;
  logic bias_en, core_en, READY;
  real  start_phase_deg = 0.0;
  real  swing_a_v, swing_b_v, phase_deg;
  int   failures = 0;

  tiamesh_seq dut (.*);  // CORE_CYCLES at its default, as built

  tiamesh_pair_model pair (
    .core_en         (core_en),
    .start_phase_deg (start_phase_deg),
    .swing_a_v       (swing_a_v),
    .swing_b_v       (swing_b_v),
    .phase_deg       (phase_deg)
  );

  task automatic fail(input string reason);
    failures++;
    $display("FAIL %0.3f ns: %s", $realtime, reason);
  endtask

  // CLOCK
  // The clock only moves on a PERIOD/2 grid, and PD never does, so the gate
  // and the reference below never race.
  bit clock_running = 1'b1;

  always #(PERIOD / 2) if (clock_running) CLK = !CLK;

  task automatic stop_clock(input logic level);
    if (level) @(posedge CLK);
    else       @(negedge CLK);
    clock_running = 1'b0;
  endtask

  task automatic start_clock();
    clock_running = 1'b1;
  endtask

  always @(PD) begin
    real offset;
    offset = $realtime - PERIOD / 2 * $floor($realtime / (PERIOD / 2));
    if ($realtime > 0.0 && (offset < 0.05 || offset > PERIOD / 2 - 0.05))
      fail("stimulus moved PD on the clock grid");
  end

  // REFERENCE SEQUENCE
  // A rising clock edge reaches the flip-flops when PD was low before it, because the
  // gate's latch is open while the clock is low and holds while it is high.
  int edges = 0;  // gated rising edges since PD last rose, saturating

  always @(posedge PD) edges = 0;
  always @(posedge CLK) if (PD === 1'b0 && edges < 2 + CORE_CYCLES) edges++;

  logic [2:0] outputs, expected;  // {bias_en, core_en, READY}
  assign outputs  = {bias_en, core_en, READY};
  assign expected = {PD === 1'b0, PD === 1'b0 && edges >= 2, PD === 1'b0 && edges >= 2 + CORE_CYCLES};

  function automatic string watch_reason(input int index);
    string name;
    if (index == 3) return "READY high while core_en low";
    name = index == 2 ? "bias_en" : index == 1 ? "core_en" : "READY";
    if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
      return {name, " unknown"};
    if (outputs[index] && PD !== 1'b0)
      return $sformatf("%s still high %0.1f ns after PD rose", name, GATE_DELAY);
    if (outputs[index])
      return $sformatf("%s high before its gated clock edge (%0d of %0d seen)",
                       name, edges, index == 1 ? 2 : 2 + CORE_CYCLES);
    return $sformatf("%s low %0.1f ns after it was due", name, GATE_DELAY);
  endfunction

  // CONCURRENT CHECKS
  // A condition that holds longer than its limit is one failure. Every change of a condition
  // opens a new epoch, and a check falls due one limit after the epoch in which it went wrong.
  // A condition already wrong at time zero may change before its always block waits, so the
  // first epoch has a check of its own.
  localparam int WATCHES = 4;

  bit [WATCHES-1:0] wrong;
  assign wrong[0] = READY !== expected[0];
  assign wrong[1] = core_en !== expected[1];
  assign wrong[2] = bias_en !== expected[2];
  assign wrong[3] = READY === 1'b1 && core_en !== 1'b1;

  for (genvar i = 0; i < WATCHES; i++) begin : g_watch
    localparam real LIMIT = i == 3 ? SAME_STEP : GATE_DELAY;
    int epoch = 1;
    int due = 0;

    always @(wrong[i]) begin
      epoch++;
      if (wrong[i]) due <= #(LIMIT) epoch;
    end

    always @(due) if (wrong[i] && epoch == due) fail(watch_reason(i));

    initial #(LIMIT) if (wrong[i] && epoch == 1) fail(watch_reason(i));
  end

  always @(posedge READY) if (PD !== 1'b0) fail("READY rose while PD high");

  // PAIR AT READY
  // The values at READY are compared with those at the end of the same wake-up, once
  // READY has been held long enough for the end to be settled.
  real ready_time, ready_swing_a, ready_swing_b, ready_phase, ready_start_phase;
  bit  ready_open = 1'b0;
  int  settled_wakes[3];  // start phases 0, 90 and 170 deg

  function automatic real wrapped(input real degrees);
    return degrees - 360.0 * $floor((degrees + 180.0) / 360.0);
  endfunction

  task automatic compare_swing(input string name, input real at_ready, input real settled);
    real error;
    if (!(at_ready > 0.0 && settled > 0.0)) begin
      fail($sformatf("swing %s at READY %g V against its settled %g V", name, at_ready, settled));
    end else begin
      error = 20.0 * $log10(at_ready / settled);
      if (!(error >= -SWING_LIMIT_DB && error <= SWING_LIMIT_DB))
        fail($sformatf("swing %s at READY %0.3f dB from its settled %0.4f V", name, error, settled));
    end
  endtask

  always @(posedge READY) if (READY === 1'b1) begin
    ready_open = 1'b1;
    ready_time = $realtime;
    ready_swing_a = swing_a_v;
    ready_swing_b = swing_b_v;
    ready_phase = phase_deg;
    ready_start_phase = start_phase_deg;
  end

  always @(negedge READY) if (ready_open) begin
    real error_phase;
    ready_open = 1'b0;
    if ($realtime - ready_time >= SETTLED_HOLD) begin
      compare_swing("A", ready_swing_a, swing_a_v);
      compare_swing("B", ready_swing_b, swing_b_v);
      error_phase = wrapped(ready_phase - phase_deg);
      if (!(error_phase >= -PHASE_LIMIT_DEG && error_phase <= PHASE_LIMIT_DEG))
        fail($sformatf("phase at READY %0.3f deg from its settled %0.3f deg", error_phase, phase_deg));
      case (ready_start_phase)
        0.0:   settled_wakes[0]++;
        90.0:  settled_wakes[1]++;
        170.0: settled_wakes[2]++;
        default: ;
      endcase
    end
  end

  // STIMULUS
  task automatic release_after_edge(input real offset);
    @(posedge CLK);
    #(offset) PD = 1'b0;
  endtask

  task automatic after_edges(input int count, input real offset);
    repeat (count) @(posedge CLK);
    #(offset);
  endtask

  task automatic pulse(input logic level, input real width);
    PD = level;
    #(width) PD = !level;
  endtask

  initial begin
    PD <= 1'b1;
    #(2 * PERIOD + 3.0);

    // PD PULSES WHILE ASLEEP
    release_after_edge(1.3);             // inside the high phase, no edge
    #3.0 PD = 1'b1;
    after_edges(1, 8.0);                 // across a rising edge, one gated edge
    pulse(1'b0, 4.0);
    after_edges(1, 2.5);                 // longer than a period, one gated edge
    pulse(1'b0, 14.0);
    after_edges(1, 6.2);                 // inside the low phase, no edge
    pulse(1'b0, 3.1);

    // FULL WAKE-UPS, PD PULSES AFTER READY
    start_phase_deg = 0.0;
    release_after_edge(0.3);
    after_edges(3, SETTLED_HOLD + 0.3);
    start_phase_deg = 90.0;
    pulse(1'b1, 14.0);                   // longer than a period
    after_edges(3, SETTLED_HOLD + 0.3);
    start_phase_deg = 170.0;
    pulse(1'b1, 3.0);                    // shorter than a period, PD falls in the low phase
    after_edges(3, SETTLED_HOLD + 0.3);
    start_phase_deg = 90.0;
    pulse(1'b1, 0.6);                    // far shorter, PD falls in the high phase

    // PD RAISED AT EVERY STEP OF THE WAKE-UP
    #3.0;                                // bias_en only
    pulse(1'b1, 3.7);
    after_edges(1, 1.5);                 // first synchroniser stage
    pulse(1'b1, 14.0);
    after_edges(2, 1.5);                 // core_en
    pulse(1'b1, 3.0);
    after_edges(2, 6.3);                 // core_en, waiting for the count
    pulse(1'b1, 14.0);
    start_phase_deg = 170.0;
    after_edges(5, 1.1);                 // READY, held over two more edges
    PD = 1'b1;

    // CLOCK STOPPED IN POWER-DOWN
    stop_clock(1'b1);
    #4.2;
    pulse(1'b0, 3.0);
    #20.0 start_clock();
    stop_clock(1'b0);
    #7.7;
    pulse(1'b0, 3.0);
    #20.0 start_clock();

    // PD RELEASED WITH THE CLOCK STOPPED
    start_phase_deg = 0.0;
    stop_clock(1'b1);
    #2.4 PD = 1'b0;
    #20.0 start_clock();
    after_edges(1, 1.5);                 // first synchroniser stage
    PD = 1'b1;
    stop_clock(1'b0);
    #3.3 PD = 1'b0;
    #20.0 start_clock();

    // CLOCK STOPPED DURING THE WAKE-UP
    stop_clock(1'b1);                    // first synchroniser stage
    #23.4 start_clock();
    after_edges(1, 0.0);                 // core_en
    stop_clock(1'b0);
    #13.6 start_clock();
    after_edges(1, SETTLED_HOLD + 0.6);  // READY
    PD = 1'b1;
    start_phase_deg = 90.0;
    after_edges(1, 1.2);
    PD = 1'b0;
    after_edges(1, 0.0);                 // first stage, then PD pulsed with the clock stopped
    stop_clock(1'b0);
    #3.9;
    pulse(1'b1, 2.0);
    #10.0 start_clock();
    after_edges(1, 1.5);                 // first stage again
    PD = 1'b1;
    #(2 * PERIOD);

    // COVERAGE
    if (settled_wakes[0] == 0) fail("no settled wake-up from a start phase of 0 deg");
    if (settled_wakes[1] == 0) fail("no settled wake-up from a start phase of 90 deg");
    if (settled_wakes[2] == 0) fail("no settled wake-up from a start phase of 170 deg");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
