// Pump code map

`timescale 1ps/1ps

module slotune_pump_map (
  input  logic [7:0] band,
  input  logic [3:0] offset,
  input  logic [3:0] slope,
  output logic [3:0] pump
);

  localparam logic [7:0] PUMP_MIN = 8'd4;
  localparam logic [7:0] PUMP_MAX = 8'd15;

  logic [11:0] product;
  logic [7:0]  sum;
  logic [3:0]  units;

  assign product = {8'd0, slope} * {4'd0, band};
  assign sum     = {4'd0, offset} + {1'b0, product[11:5]};
  assign units   = sum[3:0];

  // Clamp to the units in operation
  always_comb begin
    if (sum < PUMP_MIN)
      pump = PUMP_MIN[3:0];
    else if (sum > PUMP_MAX)
      pump = PUMP_MAX[3:0];
    else
      pump = units;
  end

endmodule
