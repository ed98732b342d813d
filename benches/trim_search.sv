// Tester's search of the TRIM pins on the comparator's decisions alone.
// A setting runs from -31 (T5 high, magnitude 31, the latest) to +31 (T5 low, magnitude 31, the
// earliest). The search finds the lowest setting whose decision reads early (high) as a lower bound
// in exactly six decisions, so a late part ends on the first code that reads early. Each decision
// is read WAIT rising edges after the pins change, and a final setting of 32 means none read early.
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

  logic signed [6:0] low;
  logic signed [6:0] high;
  logic [3:0]        wait_count;

  function automatic logic [5:0] pins(input logic signed [6:0] setting);
    if (setting > 7'sd31)     return 6'd31;
    else if (setting >= 7'sd0) return 6'(setting);
    else                      return {1'b1, 5'(-setting)};
  endfunction

  // bounds after this edge's decision
  logic signed [6:0] next_low;
  logic signed [6:0] next_high;
  wire  signed [6:0] middle = (low + high) >>> 1;
  wire  signed [6:0] next_middle = (next_low + next_high) >>> 1;

  always_comb begin
    next_low  = low;
    next_high = high;
    if (decision) next_high = middle;
    else          next_low  = middle + 7'sd1;
  end

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      low        <= -7'sd31;
      high       <= 7'sd32;
      wait_count <= '0;
      code       <= pins(7'sd0);
      done       <= 1'b0;
      none_early <= 1'b0;
    end else if (!done) begin
      if (wait_count == 4'(WAIT - 1)) begin
        wait_count <= '0;
        low        <= next_low;
        high       <= next_high;
        if (next_low >= next_high) begin
          done       <= 1'b1;
          code       <= pins(next_low);
          none_early <= (next_low == 7'sd32);
        end else begin
          code <= pins(next_middle);
        end
      end else begin
        wait_count <= wait_count + 4'd1;
      end
    end
  end

endmodule
