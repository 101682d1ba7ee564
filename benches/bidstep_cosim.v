`timescale 1ns / 1ps

// The Verilator build of d_cosim reorders ports, so the logic is reached through
// one input vector and one output vector, most significant bit first.
module bidstep_cosim (
    input  wire [3:0]  inputs,
    output wire [15:0] outputs
);

  wire        zero, reset, ready, overrange;
  wire [11:0] code;

  bidstep_logic logic_core (
      .clk(inputs[3]),
      .rst_n(inputs[2]),
      .enable(inputs[1]),
      .comp(inputs[0]),
      .zero(zero),
      .reset(reset),
      .code(code),
      .ready(ready),
      .overrange(overrange)
  );

  assign outputs = {zero, reset, code, ready, overrange};

endmodule
