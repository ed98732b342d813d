// Counter and sequencer of the ssadc8 single-slope converter.
// After EN releases the reset synchroniser, a START holds the ramp in reset for ten cycles, then
// releases it and counts 256 comparator strobes. The latch strobes on the falling clock edge, half a
// count before each count edge, and the code is the count of the last strobe that saw the ramp below
// VIN: 0 when even the first strobe was high, and 255 when none was. EN low aborts. TEST, once
// through its own synchroniser, aborts any conversion, holds the ramp in reset, ignores START and
// puts each strobe's decision on VALID; CODE keeps the last result.
`timescale 1ns / 1ps

module ssadc8_ctrl #(
  parameter int RESET_CYCLES = 10
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       test,
  input  logic       cmp,
  output logic       rst,
  output logic [7:0] code,
  output logic       valid
);

  typedef enum logic [2:0] {IDLE, RESET, RAMP, DONE, TEST} state_t;

  state_t     state;
  logic [1:0] sync;
  logic [1:0] test_sync;
  logic [7:0] count;
  logic [7:0] result;
  logic       found;

  // reset and TEST synchronisers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sync      <= 2'b00;
      test_sync <= 2'b00;
    end else begin
      sync      <= {sync[0], 1'b1};
      test_sync <= {test_sync[0], test};
    end

  wire       ready      = sync[1];
  wire       test_mode  = test_sync[1];
  wire       first_high = !found && cmp;

  // Strobe j is taken on the falling edge half a count before count edge j and sampled on that
  // edge, while the counter still holds j - 1. A first high strobe seen at count k therefore
  // leaves strobe k as the last one below VIN, and k is the code.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= IDLE;
      rst    <= 1'b1;
      count  <= '0;
      result <= '0;
      found  <= 1'b0;
      code   <= '0;
      valid  <= 1'b0;
    end else if (test_mode) begin
      // the decision of the strobe half a cycle ago
      state <= TEST;
      rst   <= 1'b1;
      valid <= cmp;
    end else begin
      case (state)
        IDLE, DONE: begin
          rst <= 1'b1;
          if (ready && start) begin
            state <= RESET;
            count <= '0;
            valid <= 1'b0;
          end else begin
            state <= IDLE;
          end
        end

        // Leaving test mode takes one edge, on which START is not taken, and VALID falls because
        // no conversion has ended since.
        TEST: begin
          state <= IDLE;
          valid <= 1'b0;
        end

        RESET: begin
          if (count == 8'(RESET_CYCLES - 1)) begin
            state <= RAMP;
            rst   <= 1'b0;
            count <= '0;
            found <= 1'b0;
          end else begin
            count <= count + 8'd1;
          end
        end

        RAMP: begin
          if (first_high) begin
            found  <= 1'b1;
            result <= count;
          end
          if (count == 8'd255) begin
            state <= DONE;
            rst   <= 1'b1;
            code  <= first_high ? count : (found ? result : 8'd255);
            valid <= 1'b1;
          end else begin
            count <= count + 8'd1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
