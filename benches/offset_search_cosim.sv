// Offset search for the trim bench: the lowest input step, -128 to 126, at which the comparator
// reads high (127 when none did), as one input and one output vector for ngspice's d_cosim. Each
// decision is read on the rising edge after the step, half a count after the strobe that the step
// settled for.
`timescale 1ns / 1ps

module offset_search_cosim (
  input  logic [2:0]  in,
  output logic [9:0]  out
);

  lower_bound #(.LOW(-128), .HIGH(127), .WAIT(1), .WIDTH(9)) search (
    .clk      (in[0]),
    .run      (in[1]),
    .decision (in[2]),
    .setting  (out[8:0]),
    .done     (out[9])
  );

endmodule
