// Table ring phase integrator

`include "constants.vams"
`include "disciplines.vams"

module ring_table(period, scale, shift, n1, n2, n3, vdd, vss);
  inout period, scale, shift, n1, n2, n3, vdd, vss;
  electrical period, scale, shift, n1, n2, n3, vdd, vss;

  parameter real f0 = 4e9;
  parameter real phase0 = 0;
  parameter real sharpness = 3;
  parameter real rout = 100;
  parameter real edge_error = 0.2e-12;

  real supply, frequency, drift, phase, fraction;

  analog begin
    supply = max(V(vdd, vss), 0.1);

    // Set the frequency from the table period in ns and the share that vp gives
    frequency = max(1e9 / max(V(period, vss), 1e-3) * V(scale, vss) * (1 + V(shift, vss)), 1e8);

    // Integrate the frequency offset
    // The phase is kept as a drift from f0 times time, so the integrated value stays small.
    drift = idt(frequency - f0, 0);
    phase = f0 * $abstime + drift + phase0;

    // Land a time point just past every crossing of n3
    // n3 clocks the divider through a bridge that acts at the first time point past its threshold, so each
    // step ends at most edge_error after the next crossing that the present frequency predicts. Nothing
    // else in the ring needs a time point, and two or three a cycle carry the phase.
    fraction = phase + 2.0 / 3 - floor(phase + 2.0 / 3);
    if (fraction < 0.5)
      $bound_step((0.5 - fraction) / frequency + edge_error);
    else
      $bound_step((1 - fraction) / frequency + edge_error);

    // Drive three nodes a third of a cycle apart
    I(n1, vss) <+ (V(n1, vss) - supply / 2 * (1 + tanh(sharpness * sin(`M_TWO_PI * phase)))) / rout;
    I(n2, vss) <+ (V(n2, vss) - supply / 2 * (1 + tanh(sharpness * sin(`M_TWO_PI * (phase + 1.0 / 3))))) / rout;
    I(n3, vss) <+ (V(n3, vss) - supply / 2 * (1 + tanh(sharpness * sin(`M_TWO_PI * (phase + 2.0 / 3))))) / rout;
  end
endmodule
