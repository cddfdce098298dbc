// Table charge pump

`include "constants.vams"
`include "disciplines.vams"

module pump_table(up, dn, code0, code1, code2, code3, code, source, sink, vp, vdd, vss);
  inout up, dn, code0, code1, code2, code3, code, source, sink, vp, vdd, vss;
  electrical up, dn, code0, code1, code2, code3, code, source, sink, vp, vdd, vss;

  parameter real rout = 1;
  parameter real unit = 1e-6;

  real supply, setting;

  analog begin
    supply = max(V(vdd, vss), 0.1);

    // Read the pump code
    // A code in transition lies between its neighbours, and the tables interpolate their currents.
    setting = (V(code0, vss) + 2 * V(code1, vss) + 4 * V(code2, vss) + 8 * V(code3, vss)) / supply;
    I(code, vss) <+ (V(code, vss) - min(max(setting, 0), 15)) / rout;

    // Switch the tabled currents
    // The source and sink tables give the code's current at vp in units of 1 uA.
    I(vdd, vp) <+ unit * V(source, vss) * V(up, vss) / supply;
    I(vp, vss) <+ unit * V(sink, vss) * V(dn, vss) / supply;
  end
endmodule
