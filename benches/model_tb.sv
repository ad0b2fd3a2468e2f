// Wake-ups of the pair model under the sequencer, for the model testbench's ready_ns.
`timescale 1ns / 1fs

module tiamesh_model_tb;

  localparam real CLOCK_NS = 10.0;
  localparam int  WAKES = 4;
  localparam real SETTLED_NS = 5.0;    // READY to the settled figures
  localparam real ASLEEP_NS = 40.0;
  localparam real TIMEOUT_NS = 200.0;

  logic clk = 1'b0;
  logic pd;
  logic bias_en, core_en, ready;
  real  start_phase = 0.0;
  real  swing_a, swing_b, phase;

  always #(CLOCK_NS / 2.0) clk = !clk;

  tiamesh_seq sequencer (
    .PD      (pd),
    .CLK     (clk),
    .bias_en (bias_en),
    .core_en (core_en),
    .READY   (ready)
  );

  tiamesh_pair_model model (
    .core_en         (core_en),
    .start_phase_deg (start_phase),
    .swing_a_v       (swing_a),
    .swing_b_v       (swing_b),
    .phase_deg       (phase)
  );

  // WAKE-UPS
  // PD falls at a new point of the clock cycle each time, the first just after a rising
  // edge, where the clock gate lets the first edge through a whole cycle later. B's start-up
  // noise starts at a new phase each time, up to near antiphase.
  // PD rises from unknown at time zero, so the asynchronous resets see an edge.
  initial begin
    real pd_fall, ready_rise, a_ready, b_ready, phase_ready;
    pd = 1'b1;
    #(2.0 * CLOCK_NS);
    for (int wake = 0; wake < WAKES; wake++) begin
      start_phase = 170.0 * wake / (WAKES - 1);
      @(posedge clk);
      #(0.1 + wake * CLOCK_NS / WAKES);
      pd = 1'b0;
      pd_fall = $realtime;
      fork : wait_ready
        @(posedge ready) disable wait_ready;
        begin
          #(TIMEOUT_NS);
          $display("wake %0d no_ready", wake);
          $finish;
        end
      join
      ready_rise = $realtime;
      a_ready = swing_a;
      b_ready = swing_b;
      phase_ready = phase;
      #(SETTLED_NS);
      $display("wake %0d start_phase_deg %.3f pd_ns %.6f ready_ns %.6f core_en_at_ready %0d",
               wake, start_phase, pd_fall, ready_rise - pd_fall, core_en);
      $display("wake %0d ready swing_a_v %.9g swing_b_v %.9g phase_deg %.9g",
               wake, a_ready, b_ready, phase_ready);
      $display("wake %0d settled swing_a_v %.9g swing_b_v %.9g phase_deg %.9g",
               wake, swing_a, swing_b, phase);
      pd = 1'b1;
      #(ASLEEP_NS);
    end
    $display("wakes %0d", WAKES);
    $finish;
  end

endmodule
