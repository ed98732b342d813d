// Self-checking testbench of ssadc8_ctrl on strobe decisions from the behavioural model.
`timescale 1ns / 1ps

module ssadc8_ctrl_tb;

  localparam real PERIOD = 20.0;
  localparam real GATE_DELAY = 0.3;
  localparam real LATCH_DELAY = 1.0;
  localparam real SKEW = 1.0;
  localparam real SAMPLE = 2.0;

  localparam int STROBES = 256;
  localparam int RESET_CYCLES = 10;
  localparam int DONE_EDGE = RESET_CYCLES + STROBES;
  localparam int START_AFTER_EN = 100;
  localparam int START_LIMIT = 400;
  localparam int OFF_CYCLES = 20;
  localparam int BUSY_AFTER = 20;
  localparam int HOLD_CYCLES = 400;
  localparam int ABORT_RAMP_EDGE = RESET_CYCLES + 128;
  localparam int ABORT_RESET_EDGE = 5;

  // test mode
  localparam int TEST_SYNC_EDGES = 2;
  localparam int TEST_CYCLES = 40;
  localparam int EXIT_CYCLES = 12;
  localparam int TEST_START_EDGES = 3;
  localparam logic [0:63] TEST_PATTERN = 64'hB4D3_0F6A_9C25_E178;

  // pins
  logic       clock = 1'b0;
  logic       en = 1'bx;
  logic       start = 1'bx;
  logic       test = 1'b0;
  logic       cmp = 1'bx;
  wire        clk;
  wire        rst;
  wire  [7:0] code;
  wire        valid;

  initial forever begin
    #(PERIOD / 2) clock = 1'b1;
    #(PERIOD / 2) clock = 1'b0;
  end

  // The logic runs on the gated clock CLKO of ssadc8_core, which follows EN through the gate.
  assign #(GATE_DELAY) clk = clock & en;

  ssadc8_ctrl dut (
    .clk   (clk),
    .rst_n (en),
    .start (start),
    .test  (test),
    .cmp   (cmp),
    .rst   (rst),
    .code  (code),
    .valid (valid)
  );

  // case from the stimulus file
  integer             file;
  string              scenario;
  string              case_name = "power_up";
  logic [1:STROBES]   decisions;
  logic               reset_decision;
  logic [7:0]         expected;
  logic               loaded = 1'b0;

  // tallies
  int cases = 0;
  int failures = 0;
  int unknown_outputs = 0;
  bit watching = 1'b0;
  bit unknown_reported;
  bit rst_failed, valid_failed, code_failed;

  // Outputs as they were left by the last conversion or reset, so a wrong code is reported once
  // and the checks that follow judge only that it is held.
  logic       held_valid = 1'b0;
  logic [7:0] held_code = 8'd0;

  // The ramp runs while RST is low, so strobe j is the j-th falling edge after the release, and the
  // comparator latch sees the ramp's start level on every strobe while RST is high.
  // With TEST high both comparator inputs sit on VIN at once, whatever the logic is doing, and the
  // decisions follow a fixed pattern that toggles and repeats.
  int strobe = 0;
  int test_strobe = 0;
  bit decide_high = 1'b0;

  always @(negedge clk) begin
    if (loaded) begin
      if (rst === 1'b0) strobe = strobe + 1;
      else              strobe = 0;
      if (decide_high) begin
        cmp <= #(LATCH_DELAY) 1'b1;
      end
      else if (test === 1'b1) begin
        cmp <= #(LATCH_DELAY) TEST_PATTERN[test_strobe % 64];
        test_strobe = test_strobe + 1;
      end
      else if (strobe == 0)        cmp <= #(LATCH_DELAY) reset_decision;
      else if (strobe <= STROBES)  cmp <= #(LATCH_DELAY) decisions[strobe];
      else                         cmp <= #(LATCH_DELAY) decisions[STROBES];
    end
  end

  // reset test
  task automatic count_unknown(input string moment);
    int found = 0;
    if ($isunknown(rst))   found++;
    if ($isunknown(code))  found++;
    if ($isunknown(valid)) found++;
    unknown_outputs += found;
    if (found > 0 && !unknown_reported) begin
      unknown_reported = 1'b1;
      $display("UNKNOWN %s: rst %b code %b valid %b %s", case_name, rst, code, valid,
               moment == "" ? $sformatf("at %0.3f ns", $realtime) : moment);
    end
  endtask

  always @(clock)
    if (watching) count_unknown("");

  // checks
  task automatic fail(input string what);
    failures++;
    $display("FAIL %s: %s", case_name, what);
  endtask

  task automatic expect_outputs(input logic want_rst, input logic want_valid, input logic [7:0] want_code,
                                input string moment);
    if (rst !== want_rst && !rst_failed) begin
      rst_failed = 1'b1;
      fail($sformatf("rst %b %s, expected %b", rst, moment, want_rst));
    end
    if (valid !== want_valid && !valid_failed) begin
      valid_failed = 1'b1;
      fail($sformatf("valid %b %s, expected %b", valid, moment, want_valid));
    end
    if (code !== want_code && !code_failed) begin
      code_failed = 1'b1;
      fail($sformatf("code %0d %s, expected %0d", code, moment, want_code));
    end
  endtask

  task automatic watch_cycles(input int count, input string moment);
    repeat (count) begin
      @(posedge clock);
      #(SAMPLE);
      expect_outputs(1'b1, held_valid, held_code, moment);
    end
  endtask

  // START for one clock period, after `delay`
  task automatic pulse_start(input real delay);
    fork
      begin
        #(delay) start = 1'b1;
        #(PERIOD) start = 1'b0;
      end
    join_none
  endtask

  // EN low: every output is known at once
  task automatic disable_logic(input string moment);
    en = 1'b0;
    #0.001;
    count_unknown(moment);
    if (rst !== 1'b1 || valid !== 1'b0 || code !== 8'd0) begin
      fail($sformatf("rst %b valid %b code %b just after EN fell %s", rst, valid, code, moment));
    end
    held_valid = valid;
    held_code = code;
  endtask

  // TEST rises between two edges. For the synchroniser's two edges the outputs go on as they were,
  // then RST stays high, CODE is held and VALID is the decision sampled on each edge.
  task automatic enter_test(input logic want_rst, input logic want_valid, input string moment);
    test = 1'b1;
    for (int edge_index = 1; edge_index <= TEST_SYNC_EDGES; edge_index++) begin
      @(posedge clock);
      #(SAMPLE);
      expect_outputs(want_rst, want_valid, held_code,
                     $sformatf("at edge %0d after TEST rose %s", edge_index, moment));
    end
  endtask

  // START pulses on some edges, all ignored
  task automatic test_cycles(input int count);
    logic decision;
    for (int edge_index = 1; edge_index <= count; edge_index++) begin
      @(posedge clock);
      decision = cmp;
      #(SAMPLE);
      expect_outputs(1'b1, decision, held_code, $sformatf("at edge %0d of test mode", edge_index));
      if (edge_index == 4 || edge_index == count / 2) pulse_start(PERIOD / 2 - SAMPLE + SKEW);
    end
  endtask

  // TEST falls between two edges with START held high over the synchroniser's edges and the exit
  // edge, and the decisions high. VALID falls on the exit edge all the same, and no conversion
  // starts: the watch outlasts the reset cycles, so a START taken by mistake shows as RST falling.
  task automatic leave_test();
    logic decision;
    @(negedge clock);
    #(SKEW);
    test = 1'b0;
    start = 1'b1;
    decide_high = 1'b1;
    for (int edge_index = 1; edge_index <= TEST_SYNC_EDGES; edge_index++) begin
      @(posedge clock);
      decision = cmp;
      #(SAMPLE);
      expect_outputs(1'b1, decision, held_code, $sformatf("at edge %0d after TEST fell", edge_index));
    end
    fork
      #(PERIOD * (TEST_START_EDGES - TEST_SYNC_EDGES) - SAMPLE + SKEW) start = 1'b0;
    join_none
    held_valid = 1'b0;
    watch_cycles(1, "on the edge that leaves test mode");
    decide_high = 1'b0;
    watch_cycles(EXIT_CYCLES - 1, "after test mode");
  endtask

  // stimulus file
  function automatic bit read_case();
    string      kind, name, bits;
    int         reset_bit, code_value, fields;
    logic [1:STROBES] parsed;

    fields = $fscanf(file, "%s %s %d %d %s\n", kind, name, reset_bit, code_value, bits);
    if (fields != 5) begin
      if (fields > 0 || !$feof(file)) $display("ERROR case %0d: %0d fields", cases + 1, fields);
      return 1'b0;
    end
    if (bits.len() != STROBES || reset_bit < 0 || reset_bit > 1 || code_value < 0 || code_value > 255) begin
      $display("ERROR case %0d (%s): garbled", cases + 1, name);
      return 1'b0;
    end
    for (int index = 1; index <= STROBES; index++) begin
      if (bits[index - 1] == "1")      parsed[index] = 1'b1;
      else if (bits[index - 1] == "0") parsed[index] = 1'b0;
      else begin
        $display("ERROR case %0d (%s): decision %0d is '%s'", cases + 1, name, index, bits.substr(index - 1, index - 1));
        return 1'b0;
      end
    end

    scenario = kind;
    case_name = name;
    decisions = parsed;
    reset_decision = reset_bit[0];
    expected = code_value[7:0];
    loaded = 1'b1;
    return 1'b1;
  endfunction

  // one conversion from the edge that takes START
  task automatic convert();
    logic sampled;
    int   waited = 0;

    forever begin
      @(posedge clock);
      sampled = start;
      #(SAMPLE);
      if (sampled === 1'b1 && en === 1'b1) break;
      expect_outputs(1'b1, held_valid, held_code, "before START");
      if (++waited > START_LIMIT) begin
        fail($sformatf("START not taken within %0d cycles", START_LIMIT));
        return;
      end
    end

    for (int edge_index = 0; edge_index <= DONE_EDGE; edge_index++) begin
      if (edge_index > 0) begin
        @(posedge clock);
        #(SAMPLE);
      end
      expect_outputs(edge_index < RESET_CYCLES || edge_index == DONE_EDGE, edge_index == DONE_EDGE,
                     edge_index == DONE_EDGE ? expected : held_code,
                     $sformatf("at edge %0d after START", edge_index));

      // START while busy, in reset, on the release edge, in the ramp and on the last strobe
      if (scenario == "busy" && (edge_index == 2 || edge_index == RESET_CYCLES - 1 ||
                                 edge_index == RESET_CYCLES + 100 || edge_index == DONE_EDGE - 1))
        pulse_start(0.0);

      if (scenario == "abort_ramp" && edge_index == ABORT_RAMP_EDGE) begin
        #(PERIOD / 4 - SAMPLE);
        disable_logic($sformatf("at edge %0d, clock high", edge_index));
        watch_cycles(OFF_CYCLES, "with EN low");
        return;
      end
      if ((scenario == "test_ramp" && edge_index == ABORT_RAMP_EDGE) ||
          (scenario == "test_reset" && edge_index == ABORT_RESET_EDGE)) begin
        #(PERIOD / 2 - SAMPLE + SKEW);
        enter_test(edge_index < RESET_CYCLES, 1'b0, $sformatf("in the conversion, at edge %0d", edge_index));
        test_cycles(TEST_CYCLES);
        leave_test();
        return;
      end
      if (scenario == "abort_reset" && edge_index == ABORT_RESET_EDGE) begin
        #(3 * PERIOD / 4 - SAMPLE);
        disable_logic($sformatf("at edge %0d, clock low", edge_index));
        watch_cycles(OFF_CYCLES, "with EN low");
        return;
      end
    end

    held_valid = valid;
    held_code = code;
    if (scenario == "busy") watch_cycles(BUSY_AFTER, "after a START while busy");
    if (scenario == "hold") watch_cycles(HOLD_CYCLES, "while held");

    // test mode after the conversion, left by TEST or by EN
    if (scenario == "test_idle" || scenario == "test_en_low") begin
      @(negedge clock);
      #(SKEW);
      enter_test(1'b1, held_valid, "after the conversion");
      test_cycles(TEST_CYCLES);
      if (scenario == "test_idle") begin
        leave_test();
      end else begin
        @(negedge clock);
        #(SKEW);
        disable_logic("in test mode");
        watch_cycles(OFF_CYCLES, "with EN low and TEST high");
      end
    end
  endtask

  task automatic run_case();
    cases++;
    rst_failed = 1'b0;
    valid_failed = 1'b0;
    code_failed = 1'b0;
    unknown_reported = 1'b0;

    if (scenario == "test_enable") begin
      // EN rises with TEST already high: test mode from the third edge, then a conversion
      if (en !== 1'b0) begin
        @(negedge clock);
        #(SKEW);
        disable_logic("before the enable");
        watch_cycles(OFF_CYCLES, "with EN low");
      end
      test = 1'b1;
      watch_cycles(OFF_CYCLES, "with EN low and TEST high");
      @(negedge clock);
      #(SKEW);
      start = 1'b0;
      en = 1'b1;
      enter_test(1'b1, 1'b0, "with EN");
      test_cycles(TEST_CYCLES);
      leave_test();
      @(negedge clock);
      #(SKEW);
      pulse_start(0.0);
    end else if (scenario == "enable_rise" || scenario == "enable_fall") begin
      if (en !== 1'b0) begin
        @(negedge clock);
        #(SKEW);
        disable_logic("before the enable");
        watch_cycles(OFF_CYCLES, "with EN low");
      end
      if (scenario == "enable_rise") @(posedge clock);
      else                           @(negedge clock);
      #(SKEW);
      en = 1'b1;
      start = 1'b0;
      pulse_start(START_AFTER_EN * PERIOD);
    end else if (scenario == "next" || scenario == "busy" || scenario == "hold" ||
                 scenario == "abort_ramp" || scenario == "abort_reset" || scenario == "test_idle" ||
                 scenario == "test_ramp" || scenario == "test_reset" || scenario == "test_en_low") begin
      @(negedge clock);
      #(SKEW);
      pulse_start(0.0);
    end else begin
      $display("ERROR case %0d (%s): unknown scenario %s", cases, case_name, scenario);
      return;
    end

    convert();
  endtask

  initial begin
    string path;

    if (!$value$plusargs("cases=%s", path)) begin
      $display("ERROR no +cases=FILE");
      $finish(0);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("ERROR cannot open %s", path);
      $finish(0);
    end

    // An EN held low from time zero makes no event for the asynchronous reset, so EN starts unknown
    // as in a supply ramp and falls before the first clock edge.
    #1;
    watching = 1'b1;
    disable_logic("at power-up");
    watch_cycles(OFF_CYCLES, "at power-up");

    while (read_case()) run_case();

    $display("summary: cases %0d failures %0d unknown_outputs %0d", cases, failures, unknown_outputs);
    $finish(0);
  end

endmodule
