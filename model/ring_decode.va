// Ring code decoder

`include "constants.vams"
`include "disciplines.vams"

module ring_decode(band0, band1, band2, band3, band4, band5, band6, band7,
                   c0, c1, c2, c3, w0, w1, w2, w3, r0, r1, r2, r3, s0, s1, s2,
                   band, fine, vdd, vss);
  inout band0, band1, band2, band3, band4, band5, band6, band7;
  inout c0, c1, c2, c3, w0, w1, w2, w3, r0, r1, r2, r3, s0, s1, s2;
  inout band, fine, vdd, vss;
  electrical band0, band1, band2, band3, band4, band5, band6, band7;
  electrical c0, c1, c2, c3, w0, w1, w2, w3, r0, r1, r2, r3, s0, s1, s2;
  electrical band, fine, vdd, vss;

  parameter real rout = 1;

  real supply, code, count, rows, upper;
  real cc0, cc1, cc2, cc3, cw0, cw1, cw2, cw3;

  analog begin
    supply = max(V(vdd, vss), 0.1);

    // Read the band code
    code = (V(band0, vss) + 2 * V(band1, vss) + 4 * V(band2, vss) + 8 * V(band3, vss)
            + 16 * V(band4, vss) + 32 * V(band5, vss) + 64 * V(band6, vss)
            + 128 * V(band7, vss)) / supply;

    // Count the fine cells that are on
    // Odd columns (c0, c2) switch on w and (c or r), even columns on w and (c or not r), and the
    // last column has no cell on r0. Lines are read as fractions of the supply, so a line in
    // transition counts in part.
    cc0 = V(c0, vss) / supply; cc1 = V(c1, vss) / supply;
    cc2 = V(c2, vss) / supply; cc3 = V(c3, vss) / supply;
    cw0 = V(w0, vss) / supply; cw1 = V(w1, vss) / supply;
    cw2 = V(w2, vss) / supply; cw3 = V(w3, vss) / supply;
    rows = (V(r0, vss) + V(r1, vss) + V(r2, vss) + V(r3, vss)) / supply;
    upper = (V(r1, vss) + V(r2, vss) + V(r3, vss)) / supply;
    count = 4 * cw0 * (4 * cc0 + (1 - cc0) * rows)
          + 4 * cw1 * (4 * cc1 + (1 - cc1) * (4 - rows))
          + 4 * cw2 * (4 * cc2 + (1 - cc2) * rows)
          + 4 * cw3 * (3 * cc3 + (1 - cc3) * (3 - upper))
          + (V(s0, vss) + V(s1, vss) + V(s2, vss)) / supply;

    // Drive the codes as voltages
    // The codes are clamped to the table's range, since the table model gives no output outside it.
    I(band, vss) <+ (V(band, vss) - min(max(code, 0), 255)) / rout;
    I(fine, vss) <+ (V(fine, vss) - min(max(count, 0), 63)) / rout;
  end
endmodule
