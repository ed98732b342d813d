// Self-checking testbench of trim_search on a comparator modelled by its threshold setting.
`timescale 1ns / 1ps

module trim_search_tb;

  localparam real PERIOD = 20.0;
  localparam int WAIT = 3;
  localparam int DECISIONS = 6;

  logic       clk = 1'b0;
  logic       run = 1'b0;
  logic       decision;
  wire  [5:0] code;
  wire        done;
  wire        none_early;

  real threshold;
  int  failures = 0;
  int  cases = 0;

  initial forever #(PERIOD / 2) clk = ~clk;

  trim_search #(.WAIT(WAIT)) search (.*);

  function automatic int setting_of(logic [5:0] pins);
    return pins[5] ? -int'(pins[4:0]) : int'(pins[4:0]);
  endfunction

  // the part reads early once the setting reaches its threshold
  always @(code or threshold) decision = real'(setting_of(code)) >= threshold;

  task automatic check(input real part, input int expected, input logic expected_none);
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
    if (!done || setting_of(code) != expected || none_early !== expected_none || edges != WAIT * DECISIONS) begin
      failures++;
      $display("FAIL threshold %0.2f: setting %0d none_early %b after %0d edges, expected %0d %b after %0d",
               part, setting_of(code), none_early, edges, expected, expected_none, WAIT * DECISIONS);
    end
  endtask

  initial begin
    check(-40.0, -31, 1'b0);
    check(-31.0, -31, 1'b0);
    check(-30.5, -30, 1'b0);
    check(-0.2, 0, 1'b0);
    check(0.0, 0, 1'b0);
    check(0.3, 1, 1'b0);
    check(17.9, 18, 1'b0);
    check(18.0, 18, 1'b0);
    check(30.99, 31, 1'b0);
    check(31.0, 31, 1'b0);
    check(31.5, 31, 1'b1);
    $display("summary: cases %0d failures %0d", cases, failures);
    $finish;
  end

endmodule
