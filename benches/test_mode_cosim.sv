// ssadc8_ctrl and the tester's TRIM search in one Icarus image, because ngspice runs one ivlng
// image a run. The search's clock, run and decision come in from the macro's pins like the logic's.
`timescale 1ns / 1ps

module test_mode_cosim (
  input  logic [7:0]  in,
  output logic [17:0] out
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

  // The trim bench's tester reads CMP on the third edge after the pins change, and VALID is one
  // edge later than CMP.
  trim_search #(.WAIT(4)) search (
    .clk        (in[5]),
    .run        (in[6]),
    .decision   (in[7]),
    .code       (out[15:10]),
    .done       (out[16]),
    .none_early (out[17])
  );

endmodule
