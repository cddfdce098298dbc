// Integral path accumulator

`timescale 1ps/1ps

module slotune_integrator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic        hold,
  input  logic        early,
  input  logic [3:0]  gear,
  input  logic [5:0]  preset,
  output logic [15:0] level,
  output logic [5:0]  fine
);

  localparam int          FRACTION = 10;
  localparam logic [3:0]  FINEST   = 4'd10;
  localparam logic [15:0] TOP      = 16'hffff;
  localparam logic [9:0]  HALF     = 10'h200;

  logic [15:0] step;
  logic [16:0] raised;
  logic [16:0] lowered;
  logic [15:0] next_level;
  logic [10:0] dither_sum;
  logic [6:0]  dithered;
  logic [9:0]  residue;

  // Decode the step size
  // A gear above 10 is taken as 10, the finest step.
  always_comb begin
    if (gear >= FINEST)
      step = 16'd1;
    else
      step = 16'd1 << (FINEST - gear);
  end

  // Step and saturate
  assign raised  = {1'b0, level} + {1'b0, step};
  assign lowered = {1'b0, level} - {1'b0, step};

  assign next_level = early ? (raised[16] ? TOP : raised[15:0]) :
                              (lowered[16] ? 16'd0 : lowered[15:0]);

  // Carry the fraction into the LSB
  assign dither_sum = {1'b0, next_level[FRACTION-1:0]} + {1'b0, residue};
  assign dithered   = {1'b0, next_level[15:FRACTION]} + {6'd0, dither_sum[FRACTION]};

  // Load, hold or update
  // A hold keeps the residue as well, so the fine code stops dithering.
  always_ff @(posedge clk) begin
    if (!rst_n || load) begin
      level   <= {preset, HALF};
      residue <= 10'd0;
      fine    <= preset;
    end else if (!hold) begin
      level   <= next_level;
      residue <= dither_sum[FRACTION-1:0];
      fine    <= dithered[6] ? 6'd63 : dithered[5:0];
    end
  end

endmodule
