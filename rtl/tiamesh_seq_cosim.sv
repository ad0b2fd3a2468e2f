// Single-vector wrapper that lets d_cosim run tiamesh_seq in Icarus.
`timescale 1ns / 1ps

module tiamesh_seq_cosim (
  input  logic [1:0] in,  // {PD, CLK}
  output logic [2:0] out  // {bias_en, core_en, READY}
);

  tiamesh_seq sequencer (
    .PD      (in[1]),
    .CLK     (in[0]),
    .bias_en (out[2]),
    .core_en (out[1]),
    .READY   (out[0])
  );

endmodule
