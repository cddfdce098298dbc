// Feedback edge counter

`timescale 1ps/1ps

module slotune_fb_counter (
  input  logic       fb,
  input  logic       restart,
  input  logic       ref_clk,
  input  logic       rst_n,
  output logic [7:0] count,
  output logic [7:0] count_mid
);

  logic [7:0] binary;
  logic [7:0] binary_next;
  logic [7:0] gray;
  logic [7:0] sample;
  logic [7:0] sample_sync;
  logic [7:0] mid_sample;
  logic [7:0] mid_sync;

  assign binary_next = binary + 8'd1;

  // Count feedback edges in Gray code
  // restart clears the counter, since it holds the dividers and so fb is still while it is high.
  // It falls on a reference edge and the first feedback edge comes at least N - 1 ring periods later,
  // which gives the clear its recovery time. restart is high throughout reset.
  always_ff @(posedge fb or posedge restart) begin
    if (restart) begin
      binary <= 8'd0;
      gray   <= 8'd0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // Synchronise into the reference domain
  // Only one bit of the Gray count changes per feedback edge, so a sample taken during a change is
  // either the old or the new count, never a mixture. The second flip-flop resolves metastability.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sample      <= 8'd0;
      sample_sync <= 8'd0;
    end else begin
      sample      <= gray;
      sample_sync <= sample;
    end
  end

  // Sample again in the middle of the reference period
  // In lock every feedback edge sits at a rising ref_clk edge, where the sample above may or may not include
  // it. Half a period away the count is settled, so this copy is exact until a feedback edge is more than
  // half a period from its reference edge. The rising-edge flip-flop gives a metastable first stage half a
  // period to resolve.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      mid_sample <= 8'd0;
    else
      mid_sample <= gray;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      mid_sync <= 8'd0;
    else
      mid_sync <= mid_sample;
  end

  // Convert back to binary
  always_comb begin
    for (int i = 0; i < 8; i++) begin
      count[i]     = ^(sample_sync >> i);
      count_mid[i] = ^(mid_sync >> i);
    end
  end

endmodule
