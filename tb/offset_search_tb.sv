// Self-checking testbench of the trim bench's offset search on a comparator modelled by its threshold.
`timescale 1ns / 1ps

module offset_search_tb;

  localparam real PERIOD = 20.0;
  localparam int DECISIONS = 8;

  logic       clk = 1'b0;
  logic       run = 1'b0;
  logic       decision;
  wire  [9:0] out;

  int  threshold;
  int  failures = 0;
  int  cases = 0;

  initial forever #(PERIOD / 2) clk = ~clk;

  offset_search_cosim search (.in({decision, run, clk}), .out(out));

  wire signed [8:0] setting = out[8:0];
  wire              done = out[9];

  // the part reads high once the input step reaches its threshold
  always @(setting or threshold) decision = int'(setting) >= threshold;

  task automatic check(input int part, input int expected);
    int edges;
    threshold = part;
    run = 1'b0;
    #(PERIOD);
    run = 1'b1;
    edges = 0;
    while (!done && edges < 100) begin
      @(posedge clk);
      #1;
      edges++;
    end
    cases++;
    if (!done || int'(setting) != expected || edges != DECISIONS) begin
      failures++;
      $display("FAIL threshold %0d: setting %0d after %0d edges, expected %0d after %0d",
               part, setting, edges, expected, DECISIONS);
    end
  endtask

  initial begin
    check(-300, -128);
    check(-128, -128);
    check(-127, -127);
    check(-1, -1);
    check(0, 0);
    check(1, 1);
    check(77, 77);
    check(126, 126);
    check(127, 127);
    check(300, 127);
    $display("summary: cases %0d failures %0d", cases, failures);
    $finish;
  end

endmodule
