// Slotune controller

`timescale 1ps/1ps

module slotune_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        early,
  input  logic        bus_valid,
  input  logic        bus_write,
  input  logic [2:0]  bus_addr,
  input  logic [31:0] bus_wdata,
  output logic [31:0] bus_rdata,
  output logic        bus_error,
  output logic [7:0]  band,
  output logic [5:0]  fine,
  output logic [3:0]  pump,
  output logic [1:0]  m,
  output logic        pfd_en,
  output logic        restart,
  output logic        lock,
  output logic        fail,
  output logic        busy
);

  logic        rst_sync_n;
  logic        enable;
  logic [1:0]  ratio;
  logic        start;
  logic        relock;
  logic        refused;
  logic [3:0]  acquire_gear;
  logic [3:0]  track_gear;
  logic [3:0]  pump_offset;
  logic [3:0]  pump_slope;
  logic [5:0]  fine_step;
  logic [17:0] recall;
  logic [3:0]  state;
  logic        store;
  logic [1:0]  store_ratio;
  logic [18:0] store_code;
  logic [7:0]  fb_count;
  logic [7:0]  fb_count_mid;
  logic [3:0]  gear;
  logic        load;
  logic        hold;
  logic [5:0]  preset;
  logic [15:0] level;
  logic        window_clear;
  logic        window_sample;
  logic        window_found;
  logic [5:0]  window_mean;

  slotune_reset_sync reset_sync (
    .clk(ref_clk),
    .rst_n(rst_n),
    .rst_sync_n(rst_sync_n)
  );

  slotune_regs regs (
    .clk(ref_clk),
    .rst_n(rst_sync_n),
    .bus_valid(bus_valid),
    .bus_write(bus_write),
    .bus_addr(bus_addr),
    .bus_wdata(bus_wdata),
    .bus_rdata(bus_rdata),
    .bus_error(bus_error),
    .enable(enable),
    .ratio(ratio),
    .start(start),
    .relock(relock),
    .refused(refused),
    .acquire_gear(acquire_gear),
    .track_gear(track_gear),
    .pump_offset(pump_offset),
    .pump_slope(pump_slope),
    .fine_step(fine_step),
    .recall(recall),
    .lock(lock),
    .fail(fail),
    .busy(busy),
    .state(state),
    .store(store),
    .store_ratio(store_ratio),
    .store_code(store_code)
  );

  slotune_fb_counter fb_counter (
    .fb(fb),
    .restart(restart),
    .ref_clk(ref_clk),
    .rst_n(rst_sync_n),
    .count(fb_count),
    .count_mid(fb_count_mid)
  );

  slotune_sequencer sequencer (
    .clk(ref_clk),
    .rst_n(rst_sync_n),
    .enable(enable),
    .ratio(ratio),
    .start(start),
    .relock(relock),
    .refused(refused),
    .acquire_gear(acquire_gear),
    .track_gear(track_gear),
    .pump_offset(pump_offset),
    .pump_slope(pump_slope),
    .fine_step(fine_step),
    .recall(recall),
    .early(early),
    .fb_count(fb_count),
    .fb_count_mid(fb_count_mid),
    .fine(fine),
    .level(level),
    .window_found(window_found),
    .window_mean(window_mean),
    .band(band),
    .pump(pump),
    .m(m),
    .pfd_en(pfd_en),
    .restart(restart),
    .lock(lock),
    .fail(fail),
    .busy(busy),
    .state(state),
    .gear(gear),
    .load(load),
    .hold(hold),
    .preset(preset),
    .window_clear(window_clear),
    .window_sample(window_sample),
    .store(store),
    .store_ratio(store_ratio),
    .store_code(store_code)
  );

  // Integrate the sampler's decisions
  // The accumulator's reset is synchronous and loads the preset, which reads 32 in reset, so the
  // fine code is defined from the first reference edge of reset.
  slotune_integrator integrator (
    .clk(ref_clk),
    .rst_n(rst_sync_n),
    .load(load),
    .hold(hold),
    .early(early),
    .gear(gear),
    .preset(preset),
    .level(level),
    .fine(fine)
  );

  slotune_lock lock_window (
    .clk(ref_clk),
    .rst_n(rst_sync_n),
    .clear(window_clear),
    .sample(window_sample),
    .fine(fine),
    .found(window_found),
    .mean(window_mean)
  );

endmodule
