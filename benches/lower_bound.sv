// Lower-bound search on a comparator's decisions, as a tester runs it.
// The search finds the lowest setting in LOW to HIGH - 1 whose decision reads high, halving the
// range on each decision with the middle rounded down. A decision is read WAIT rising edges after
// the setting changes, and a final setting of HIGH means that none read high. WIDTH must hold HIGH
// as a signed number.
`timescale 1ns / 1ps

module lower_bound #(
  parameter int LOW = -31,
  parameter int HIGH = 32,
  parameter int WAIT = 3,
  parameter int WIDTH = 8
) (
  input  logic                    clk,
  input  logic                    run,
  input  logic                    decision,
  output logic signed [WIDTH-1:0] setting,
  output logic                    done
);

  logic signed [WIDTH-1:0] low;
  logic signed [WIDTH-1:0] high;
  logic [3:0]              wait_count;

  // bounds after this edge's decision
  logic signed [WIDTH-1:0] next_low;
  logic signed [WIDTH-1:0] next_high;
  wire  signed [WIDTH-1:0] middle = (low + high) >>> 1;
  wire  signed [WIDTH-1:0] next_middle = (next_low + next_high) >>> 1;

  always_comb begin
    next_low  = low;
    next_high = high;
    if (decision) next_high = middle;
    else          next_low  = middle + WIDTH'(1);
  end

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      low        <= WIDTH'(LOW);
      high       <= WIDTH'(HIGH);
      wait_count <= '0;
      setting    <= WIDTH'((LOW + HIGH) >>> 1);
      done       <= 1'b0;
    end else if (!done) begin
      if (wait_count == 4'(WAIT - 1)) begin
        wait_count <= '0;
        low        <= next_low;
        high       <= next_high;
        if (next_low >= next_high) begin
          done    <= 1'b1;
          setting <= next_low;
        end else begin
          setting <= next_middle;
        end
      end else begin
        wait_count <= wait_count + 4'd1;
      end
    end
  end

endmodule
