// Table ring phase integrator

`include "constants.vams"
`include "disciplines.vams"

module ring_table(period, gain, vp, shift, n1, n2, n3, vdd, vss);
  inout period, gain, vp, shift, n1, n2, n3, vdd, vss;
  electrical period, gain, vp, shift, n1, n2, n3, vdd, vss;

  parameter real f0 = 4e9;
  parameter real vp0 = 0.35;
  parameter real phase0 = 0;
  parameter real sharpness = 3;
  parameter real rout = 100;
  parameter real steps = 50;
  parameter real edge_steps = 400;
  parameter real edge_before = 0.025;
  parameter real edge_after = 0.005;

  real supply, frequency, drift, phase, fraction;

  analog begin
    supply = max(V(vdd, vss), 0.1);

    // Set the frequency from the table period in ns and the varactor gain per volt
    frequency = max(1e9 / max(V(period, vss), 1e-3) * (1 + V(shift, vss)) * (1 + V(gain, vss) * (V(vp, vss) - vp0)), 1e8);

    // Integrate the frequency offset
    // The phase is kept as a drift from f0 times time, so the integrated value stays small.
    drift = idt(frequency - f0, 0);
    phase = f0 * $abstime + drift + phase0;

    // Bound the step
    // Steps shrink just before and at the rising edge of n3, which clocks the divider through a bridge
    // that acts at the first time point past the crossing, so the step there sets the edge's error.
    fraction = phase + 2.0 / 3 - floor(phase + 2.0 / 3);
    if (fraction > 1 - edge_before || fraction < edge_after)
      $bound_step(1 / (edge_steps * frequency));
    else
      $bound_step(1 / (steps * frequency));

    // Drive three nodes a third of a cycle apart
    I(n1, vss) <+ (V(n1, vss) - supply / 2 * (1 + tanh(sharpness * sin(`M_TWO_PI * phase)))) / rout;
    I(n2, vss) <+ (V(n2, vss) - supply / 2 * (1 + tanh(sharpness * sin(`M_TWO_PI * (phase + 1.0 / 3))))) / rout;
    I(n3, vss) <+ (V(n3, vss) - supply / 2 * (1 + tanh(sharpness * sin(`M_TWO_PI * (phase + 2.0 / 3))))) / rout;
  end
endmodule
