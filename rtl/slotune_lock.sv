// Lock window detector

`timescale 1ps/1ps

module slotune_lock (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       sample,
  input  logic [5:0] fine,
  output logic       found,
  output logic [5:0] mean
);

  localparam int WINDOW = 64;
  localparam int SPREAD = 2;

  logic [6:0]  length;
  logic [5:0]  low;
  logic [5:0]  high;
  logic [11:0] sum;

  logic [5:0]  low_next;
  logic [5:0]  high_next;
  logic [11:0] sum_next;
  logic        fits;
  logic        full;
  logic        centred;

  // Widen the window by this code
  assign low_next  = fine < low  ? fine : low;
  assign high_next = fine > high ? fine : high;
  assign sum_next  = sum + {6'd0, fine};
  assign fits      = length != 7'd0 && high_next - low_next <= 6'(2 * SPREAD);
  assign full      = length == 7'(WINDOW - 1);

  // Test every code against the mean
  // With 64 codes, |code - mean| <= 2 for all of them is exactly 64 * high - sum <= 128 and
  // sum - 64 * low <= 128, so no division is needed.
  assign centred = {high_next, 6'd0} - sum_next <= 12'(WINDOW * SPREAD) &&
                   sum_next - {low_next, 6'd0} <= 12'(WINDOW * SPREAD);

  // Collect the window
  // A code that widens the window beyond 4 codes starts a new window from itself. A full window
  // that fails the mean test starts again empty.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      length <= 7'd0;
      low    <= 6'd0;
      high   <= 6'd0;
      sum    <= 12'd0;
      found  <= 1'b0;
      mean   <= 6'd0;
    end else begin
      found <= 1'b0;
      if (clear) begin
        length <= 7'd0;
      end else if (sample) begin
        if (!fits) begin
          length <= 7'd1;
          low    <= fine;
          high   <= fine;
          sum    <= {6'd0, fine};
        end else if (full) begin
          length <= 7'd0;
          found  <= centred;
          mean   <= 6'((sum_next + 12'd32) >> 6);
        end else begin
          length <= length + 7'd1;
          low    <= low_next;
          high   <= high_next;
          sum    <= sum_next;
        end
      end
    end
  end

endmodule
