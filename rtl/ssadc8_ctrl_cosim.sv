// ssadc8_ctrl with one input and one output vector, as ngspice's d_cosim wants them.
`timescale 1ns / 1ps

module ssadc8_ctrl_cosim (
  input  logic [4:0] in,
  output logic [9:0] out
);

  ssadc8_ctrl ctrl (
    .clk   (in[0]),
    .rst_n (in[1]),
    .start (in[2]),
    .cmp   (in[3]),
    .test  (in[4]),
    .rst   (out[0]),
    .code  (out[8:1]),
    .valid (out[9])
  );

endmodule
