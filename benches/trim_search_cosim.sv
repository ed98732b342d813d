// trim_search with one input and one output vector, as ngspice's d_cosim wants them.
`timescale 1ns / 1ps

module trim_search_cosim (
  input  logic [2:0] in,
  output logic [7:0] out
);

  trim_search #(.WAIT(3)) search (
    .clk        (in[0]),
    .run        (in[1]),
    .decision   (in[2]),
    .code       (out[5:0]),
    .done       (out[6]),
    .none_early (out[7])
  );

endmodule
