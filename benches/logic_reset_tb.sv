`timescale 1ns / 1ps

module tiamesh_logic_reset_tb;

  localparam real PERIOD = 10.0;      // 100 MHz
  localparam real GATE_DELAY = 1.0;   // PD to the outputs
  localparam real SAMPLE = 0.5;       // off the clock grid by a quarter of this

  logic PD;  // x until the power-up edge
  logic CLK = 1'b0;
  logic bias_en, core_en, READY;
  bit   reset_seen = 1'b0;
  int   samples = 0;
  int   unknowns = 0;

  tiamesh_seq dut (.*);

  always #(PERIOD / 2) CLK = !CLK;

  // Sampling starts a gate delay after the first PD edge and never stops.
  always @(posedge PD) if (!reset_seen) #(GATE_DELAY) reset_seen = 1'b1;

  initial begin
    #(SAMPLE / 4);
    forever begin
      if (reset_seen) begin
        samples++;
        if (^{bias_en, core_en, READY} === 1'bx) begin
          unknowns++;
          $display("UNKNOWN %0.3f ns: bias_en %b, core_en %b, READY %b, PD %b",
                   $realtime, bias_en, core_en, READY, PD);
        end
      end
      #(SAMPLE);
    end
  end

  initial begin
    // PD HIGH FROM POWER-UP
    PD <= 1'b1;
    #(3 * PERIOD + 1.3) PD = 1'b0;
    #(5 * PERIOD);

    // PD RAISED FROM A RUNNING STATE
    PD = 1'b1;
    #(2 * PERIOD + 3.6) PD = 1'b0;
    #(5 * PERIOD);

    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
