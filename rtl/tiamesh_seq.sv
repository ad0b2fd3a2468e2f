// Wake-up sequencer that releases the tiamesh bias, tails and READY after power-down.
`timescale 1ns / 1ps

module tiamesh_seq #(
  parameter int CORE_CYCLES = 1  // gated-clock cycles from core_en to READY
) (
  input  logic PD,  // PD must be high while VCC and VDD rise, because no flip-flop has a power-on reset.
  input  logic CLK,
  output logic bias_en,
  output logic core_en,
  output logic READY
);

  if (CORE_CYCLES < 1) begin : gen_cycles_check
    $error("CORE_CYCLES must be at least 1");
  end

  localparam int COUNT_BITS = $clog2(CORE_CYCLES + 1);
  localparam logic [COUNT_BITS-1:0] COUNT_DONE = COUNT_BITS'(CORE_CYCLES);

  logic gated_clock;
  logic [1:0] release_sync;
  logic [COUNT_BITS-1:0] count;
  logic done;

  // CLOCK GATE
  sg13g2_lgcp_1 clock_gate (
    .GCLK (gated_clock),
    .CLK  (CLK),
    .GATE (!PD)
  );

  // PD RELEASE SYNCHRONISER
  always_ff @(posedge gated_clock or posedge PD)
    if (PD) release_sync <= '0;
    else    release_sync <= {release_sync[0], 1'b1};

  // CORE START COUNTER
  always_ff @(posedge gated_clock or posedge PD)
    if (PD)                                  count <= '0;
    else if (core_en && count != COUNT_DONE) count <= count + 1'b1;

  // OUTPUTS
  assign bias_en = !PD;
  assign core_en = release_sync[1];
  assign done    = count == COUNT_DONE;
  assign READY   = done && core_en;

endmodule
