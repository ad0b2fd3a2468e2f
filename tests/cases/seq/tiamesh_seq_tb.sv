`timescale 1ns / 1ps

module tiamesh_seq_tb;

  parameter int CORE_CYCLES = 1;
  localparam real PERIOD = 10.0;
  localparam real READY_LIMIT = PERIOD * (CORE_CYCLES + 2);  // PD fall just after an edge

  logic PD;  // driven from x so that the first assertion is an edge
  logic CLK = 1'b0;
  logic bias_en, core_en, READY;
  int passes = 0;
  int failures = 0;
  real fall_time, core_time, ready_time;

`ifdef GATE_LEVEL
  tiamesh_seq dut (.*);  // synthesised netlist, CORE_CYCLES at its default
`else
  tiamesh_seq #(.CORE_CYCLES(CORE_CYCLES)) dut (.*);
`endif

  always #(PERIOD / 2) CLK = !CLK;

  task automatic check(input bit condition, input string message);
    if (condition) passes++;
    else begin
      failures++;
      $display("FAIL %0t: %s", $time, message);
    end
  endtask

  // READY WITH TAILS OFF
  always @(posedge READY) check(core_en === 1'b1, "READY rose while core_en low");
  always @(negedge core_en) #0.001 check(READY !== 1'b1, "READY stayed high after core_en fell");

  task automatic wake(input real phase);
    PD = 1'b1;
    #(3 * PERIOD);
    check({bias_en, core_en, READY} === 3'b000, "outputs not low in power-down");
    @(posedge CLK);
    #(phase);
    PD = 1'b0;
    fall_time = $realtime;
    #0.001;
    check(bias_en === 1'b1, "bias_en did not follow PD");
    check(core_en === 1'b0 && READY === 1'b0, "core_en or READY rose with PD");
    @(posedge core_en);
    core_time = $realtime - fall_time;
    check(READY === 1'b0, "READY rose with core_en");
    @(posedge READY);
    ready_time = $realtime - fall_time;
    check(ready_time <= READY_LIMIT, $sformatf("READY after %0.3f ns", ready_time));
    check(ready_time - core_time > PERIOD * CORE_CYCLES - 0.5, "READY too soon after core_en");
    $display("phase %5.2f ns: core_en %6.2f ns, READY %6.2f ns", phase, core_time, ready_time);
  endtask

  // TIME-OUT
  initial begin
    #(100 * PERIOD * (CORE_CYCLES + 2) + 1000);
    $display("FAIL %0t: time-out", $time);
    $display("checks: %0d passed, %0d failed", passes, failures + 1);
    $finish;
  end

  initial begin
    PD = 1'b1;

    // PD FALL AT EVERY CLOCK PHASE
    for (real phase = 0.25; phase < PERIOD; phase += 0.5) wake(phase);

    // PD RISE
    #(2 * PERIOD);
    PD = 1'b1;
    #0.001;
    check({bias_en, core_en, READY} === 3'b000, "outputs not reset by PD");

    // PD PULSE DURING WAKE-UP
    #(3 * PERIOD);
    @(posedge CLK);
    #1 PD = 1'b0;
    @(posedge core_en);
    #1 PD = 1'b1;
    #1 PD = 1'b0;
    fall_time = $realtime;
    #0.001;
    check({bias_en, core_en, READY} === 3'b100, "PD pulse did not restart the sequence");
    @(posedge core_en);
    check($realtime - fall_time > PERIOD, "core_en returned before resynchronising");
    @(posedge READY);

    // CLOCK STOPPED IN POWER-DOWN
    PD = 1'b1;
    #(2 * PERIOD);
    check(dut.gated_clock === 1'b0, "gated clock runs in power-down");
    repeat (4) @(CLK) check(dut.gated_clock === 1'b0, "gated clock runs in power-down");

    $display("checks: %0d passed, %0d failed", passes, failures);
    $finish;
  end

endmodule
