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
  output logic [13:0] level,
  output logic [5:0]  fine
);

  localparam logic [13:0] TOP = 14'h3fff;

  logic [13:0] step;
  logic [14:0] raised;
  logic [14:0] lowered;
  logic [13:0] next_level;
  logic [8:0]  dither_sum;
  logic [6:0]  dithered;
  logic [7:0]  residue;

  // Decode the step size
  // A gear above 8 is taken as 8, the finest step.
  always_comb begin
    if (gear >= 4'd8)
      step = 14'd1;
    else
      step = 14'd1 << (4'd8 - gear);
  end

  // Step and saturate
  assign raised  = {1'b0, level} + {1'b0, step};
  assign lowered = {1'b0, level} - {1'b0, step};

  assign next_level = hold  ? level :
                      early ? (raised[14] ? TOP : raised[13:0]) :
                              (lowered[14] ? 14'd0 : lowered[13:0]);

  // Carry the fraction into the LSB
  assign dither_sum = {1'b0, next_level[7:0]} + {1'b0, residue};
  assign dithered   = {1'b0, next_level[13:8]} + {6'd0, dither_sum[8]};

  // Load or update
  always_ff @(posedge clk) begin
    if (!rst_n || load) begin
      level   <= {preset, 8'h80};
      residue <= 8'h00;
      fine    <= preset;
    end else begin
      level   <= next_level;
      residue <= dither_sum[7:0];
      fine    <= dithered[6] ? 6'd63 : dithered[5:0];
    end
  end

endmodule
