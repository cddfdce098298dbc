// Integrator for ngspice d_cosim

`timescale 1ps/1ps

module integrator_cosim (
  input  logic [12:0] pins_in,
  output logic [5:0]  pins_out
);

  // Unpack the input vector
  // The first node listed on the d_cosim line is the MSB of pins_in.
  slotune_integrator integrator (
    .clk(pins_in[12]),
    .rst_n(pins_in[11]),
    .load(1'b0),
    .hold(1'b0),
    .early(pins_in[10]),
    .preset(pins_in[9:4]),
    .gear(pins_in[3:0]),
    .level(),
    .fine(pins_out)
  );

endmodule
