// Ring phase model

`include "constants.vams"
`include "disciplines.vams"

module ring_phase(vp, band0, band1, band2, band3, band4, band5, band6, band7,
                  c0, c1, c2, c3, w0, w1, w2, w3, r0, r1, r2, r3, s0, s1, s2,
                  n1, n2, n3, vdd, vss);
  inout vp, band0, band1, band2, band3, band4, band5, band6, band7;
  inout c0, c1, c2, c3, w0, w1, w2, w3, r0, r1, r2, r3, s0, s1, s2;
  inout n1, n2, n3, vdd, vss;
  electrical vp, band0, band1, band2, band3, band4, band5, band6, band7;
  electrical c0, c1, c2, c3, w0, w1, w2, w3, r0, r1, r2, r3, s0, s1, s2;
  electrical n1, n2, n3, vdd, vss;

  parameter real f0 = 4e9;
  parameter real fine_center = 32;
  parameter real fine_lsb = 320e-6;
  parameter real band_center = 128;
  parameter real band_step = 7e-3;
  parameter real kv = 0.2;
  parameter real vp0 = 0.35;
  parameter real phase0 = 0;
  parameter real sharpness = 3;
  parameter real rout = 100;

  real supply, band, fine, frequency, drift, phase;
  real cw0, cw1, cw2, cw3, cc0, cc1, cc2, cc3, cr0, cr1, cr2, cr3;

  analog begin
    supply = max(V(vdd, vss), 0.1);

    // Read the band code
    band = (V(band0, vss) + 2 * V(band1, vss) + 4 * V(band2, vss) + 8 * V(band3, vss)
            + 16 * V(band4, vss) + 32 * V(band5, vss) + 64 * V(band6, vss)
            + 128 * V(band7, vss)) / supply;

    // Count the fine cells that are on
    // Lines are read as fractions of the supply, so a line in transition counts in part.
    cc0 = V(c0, vss) / supply; cc1 = V(c1, vss) / supply;
    cc2 = V(c2, vss) / supply; cc3 = V(c3, vss) / supply;
    cw0 = V(w0, vss) / supply; cw1 = V(w1, vss) / supply;
    cw2 = V(w2, vss) / supply; cw3 = V(w3, vss) / supply;
    cr0 = V(r0, vss) / supply; cr1 = V(r1, vss) / supply;
    cr2 = V(r2, vss) / supply; cr3 = V(r3, vss) / supply;
    fine = 4 * cw0 * (4 * cc0 + (1 - cc0) * (cr0 + cr1 + cr2 + cr3))
         + 4 * cw1 * (4 * cc1 + (1 - cc1) * (4 - cr0 - cr1 - cr2 - cr3))
         + 4 * cw2 * (4 * cc2 + (1 - cc2) * (cr0 + cr1 + cr2 + cr3))
         + 4 * cw3 * (3 * cc3 + (1 - cc3) * (3 - cr1 - cr2 - cr3))
         + (V(s0, vss) + V(s1, vss) + V(s2, vss)) / supply;

    // Integrate the frequency offset
    // The phase is kept as a drift from f0 times time, so the integrated value stays near zero
    // and the solver's relative tolerance does not blur it.
    frequency = f0 * (1 - fine_lsb * (fine - fine_center)) * (1 - band_step * (band - band_center))
              * (1 + kv * (V(vp, vss) - vp0));
    drift = idt(frequency - f0, 0);
    phase = f0 * $abstime + drift + phase0;

    // Drive three nodes a third of a cycle apart
    I(n1, vss) <+ (V(n1, vss) - supply / 2 * (1 + tanh(sharpness * sin(`M_TWO_PI * phase)))) / rout;
    I(n2, vss) <+ (V(n2, vss) - supply / 2 * (1 + tanh(sharpness * sin(`M_TWO_PI * (phase + 1.0 / 3))))) / rout;
    I(n3, vss) <+ (V(n3, vss) - supply / 2 * (1 + tanh(sharpness * sin(`M_TWO_PI * (phase + 2.0 / 3))))) / rout;
  end
endmodule
