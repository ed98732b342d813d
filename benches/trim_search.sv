// Tester's search of the TRIM pins on the comparator's decisions alone.
// A setting runs from -31 (T5 high, magnitude 31, the latest) to +31 (T5 low, magnitude 31, the
// earliest), and the lowest setting that reads early (high) is found in six decisions, so a late
// part ends on the first code that reads early. none_early marks a part that never read early.
`timescale 1ns / 1ps

module trim_search #(
  parameter int WAIT = 3
) (
  input  logic       clk,
  input  logic       run,
  input  logic       decision,
  output logic [5:0] code,
  output logic       done,
  output logic       none_early
);

  logic signed [6:0] setting;

  lower_bound #(.LOW(-31), .HIGH(32), .WAIT(WAIT), .WIDTH(7)) search (.*);

  always_comb begin
    none_early = done && setting == 7'sd32;
    if (setting > 7'sd31)      code = 6'd31;
    else if (setting >= 7'sd0) code = 6'(setting);
    else                       code = {1'b1, 5'(-setting)};
  end

endmodule
