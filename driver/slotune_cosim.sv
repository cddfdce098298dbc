// Controller and driver for d_cosim

`timescale 1ps/1ps

module slotune_cosim (
  input  logic [26:0] pins_in,
  output logic [29:0] pins_out
);

  logic        ref_clk;
  logic        rst_n;
  logic        fb;
  logic        early;
  logic [1:0]  scenario;
  logic [1:0]  ratio;
  logic        preset_relock;
  logic [17:0] preset;
  logic [2:0]  scenario_code;
  logic        bus_valid;
  logic        bus_write;
  logic [2:0]  bus_addr;
  logic [31:0] bus_wdata;
  logic [31:0] bus_rdata;
  logic        bus_error;
  logic [7:0]  band;
  logic [5:0]  fine;
  logic [3:0]  pump;
  logic [1:0]  m;
  logic        pfd_en;
  logic        restart;
  logic        lock;
  logic        fail;
  logic        busy;
  logic [2:0]  error;
  logic        done;
  logic        marker;

  // Unpack the input vector
  // The first node on the d_cosim line is the MSB of each vector.
  assign {ref_clk, rst_n, fb, early, scenario, ratio, preset_relock, preset} = pins_in;

  slotune_ctrl ctrl (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .early(early),
    .bus_valid(bus_valid), .bus_write(bus_write), .bus_addr(bus_addr), .bus_wdata(bus_wdata),
    .bus_rdata(bus_rdata), .bus_error(bus_error),
    .band(band), .fine(fine), .pump(pump), .m(m), .pfd_en(pfd_en), .restart(restart),
    .lock(lock), .fail(fail), .busy(busy)
  );

  // Let the preset bit override the scenario
  assign scenario_code = preset_relock ? 3'd4 : {1'b0, scenario};

  slotune_master master (
    .ref_clk(ref_clk), .rst_n(rst_n), .scenario(scenario_code), .ratio(ratio), .preset(preset),
    .bus_rdata(bus_rdata), .bus_error(bus_error),
    .bus_valid(bus_valid), .bus_write(bus_write), .bus_addr(bus_addr), .bus_wdata(bus_wdata),
    .error(error), .done(done), .marker(marker)
  );

  // Pack the output vector
  assign pins_out = {band, fine, pump, m, pfd_en, restart, lock, fail, busy, marker, done, error};

endmodule
