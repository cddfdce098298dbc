// Table charge pump

`include "constants.vams"
`include "disciplines.vams"

module pump_table(up, dn, code0, code1, code2, code3, vp, vdd, vss);
  inout up, dn, code0, code1, code2, code3, vp, vdd, vss;
  electrical up, dn, code0, code1, code2, code3, vp, vdd, vss;

  parameter real icp0 = 0;
  parameter real icp1 = 3e-05;
  parameter real icp2 = 6e-05;
  parameter real icp3 = 9e-05;
  parameter real icp4 = 0.00012;
  parameter real icp5 = 0.00015;
  parameter real icp6 = 0.00018;
  parameter real icp7 = 0.00021;
  parameter real icp8 = 0.00024;
  parameter real icp9 = 0.00027;
  parameter real icp10 = 0.0003;
  parameter real icp11 = 0.00033;
  parameter real icp12 = 0.00036;
  parameter real icp13 = 0.00039;
  parameter real icp14 = 0.00042;
  parameter real icp15 = 0.00045;
  parameter real knee = 0.05;

  real supply, code, share, low, high, unit, source, sink;
  integer index;

  analog begin
    supply = max(V(vdd, vss), 0.1);

    // Read the pump code
    code = (V(code0, vss) + 2 * V(code1, vss) + 4 * V(code2, vss) + 8 * V(code3, vss)) / supply;
    code = min(max(code, 0), 15);
    index = floor(code);
    if (index > 14)
      index = 14;
    share = code - index;

    // Look up the current of the code
    // A code in transition takes a share of both neighbours.
    case (index)
      0: begin low = icp0; high = icp1; end
      1: begin low = icp1; high = icp2; end
      2: begin low = icp2; high = icp3; end
      3: begin low = icp3; high = icp4; end
      4: begin low = icp4; high = icp5; end
      5: begin low = icp5; high = icp6; end
      6: begin low = icp6; high = icp7; end
      7: begin low = icp7; high = icp8; end
      8: begin low = icp8; high = icp9; end
      9: begin low = icp9; high = icp10; end
      10: begin low = icp10; high = icp11; end
      11: begin low = icp11; high = icp12; end
      12: begin low = icp12; high = icp13; end
      13: begin low = icp13; high = icp14; end
      14: begin low = icp14; high = icp15; end
      default: begin low = icp14; high = icp15; end
    endcase
    unit = low + share * (high - low);

    // Switch the current
    // Each current falls to zero within knee of its rail, where the output devices leave saturation.
    source = unit * V(up, vss) / supply * min(1, max(0, V(vdd, vp) / knee));
    sink = unit * V(dn, vss) / supply * min(1, max(0, V(vp, vss) / knee));

    I(vdd, vp) <+ source;
    I(vp, vss) <+ sink;
  end
endmodule
