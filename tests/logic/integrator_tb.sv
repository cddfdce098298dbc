// Integral path accumulator testbench

`timescale 1ps/1ps

module integrator_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        load = 1'b0;
  logic        hold = 1'b0;
  logic        early = 1'b0;
  logic [3:0]  gear = 4'd2;
  logic [5:0]  preset = 6'd0;
  logic [13:0] level;
  logic [5:0]  fine;

  integer passed = 0;
  integer failed = 0;

  slotune_integrator dut (
    .clk(clk), .rst_n(rst_n), .load(load), .hold(hold), .early(early),
    .gear(gear), .preset(preset), .level(level), .fine(fine)
  );

  always #2000 clk = ~clk;

  // Drive inputs away from the rising edge
  task automatic cycle(input logic decision);
    early = decision;
    @(posedge clk);
    @(negedge clk);
  endtask

  task automatic run(input logic decision, input integer count);
    for (int i = 0; i < count; i++)
      cycle(decision);
  endtask

  task automatic preload(input logic [5:0] code);
    preset = code;
    load = 1'b1;
    @(posedge clk);
    @(negedge clk);
    load = 1'b0;
  endtask

  task automatic check(input string name, input integer got, input integer want);
    if (got == want) begin
      passed++;
      $display("pass  %-44s %0d", name, got);
    end else begin
      failed++;
      $display("FAIL  %-44s %0d, expected %0d", name, got, want);
    end
  endtask

  // Compare the dithered average with the accumulator
  task automatic check_average(input string name);
    integer total;
    real    average;
    real    target;
    real    miss;
    total = 0;
    target = level / 256.0;
    hold = 1'b1;
    for (int i = 0; i < 256; i++) begin
      @(posedge clk);
      @(negedge clk);
      total += fine;
    end
    hold = 1'b0;
    average = total / 256.0;
    miss = average - target;
    if (miss < 0.0)
      miss = -miss;
    if (miss <= 1.0 / 256.0) begin
      passed++;
      $display("pass  %-44s average %0.6f for %0.6f", name, average, target);
    end else begin
      failed++;
      $display("FAIL  %-44s average %0.6f for %0.6f, off by %0.6f LSB", name, average, target, miss);
    end
  endtask

  initial begin
    $display("integrator bench: started");

    // Preset through reset
    preset = 6'd37;
    @(negedge clk);
    @(negedge clk);
    check("reset loads the preset into the level", level, 37 * 256 + 128);
    check("reset loads the preset into the fine code", fine, 37);
    rst_n = 1'b1;

    // Preset through load
    preload(6'd20);
    check("load sets the level to preset plus one half", level, 20 * 256 + 128);
    check("load sets the fine code to the preset", fine, 20);

    // Step at gear 2
    gear = 4'd2;
    run(1'b1, 10);
    check("gear 2, ten early decisions", level, 5248 + 10 * 64);
    run(1'b0, 14);
    check("gear 2, then fourteen late decisions", level, 5248 + 10 * 64 - 14 * 64);
    check("gear 2 fine code follows the integer part", fine >= 19 && fine <= 20, 1);

    // Step at gear 8
    preload(6'd40);
    gear = 4'd8;
    run(1'b1, 7);
    run(1'b0, 3);
    check("gear 8, seven early then three late", level, 40 * 256 + 128 + 4);
    run(1'b0, 200);
    check("gear 8, two hundred late decisions", level, 40 * 256 + 132 - 200);

    // Change gear without moving the level
    preload(6'd30);
    gear = 4'd2;
    run(1'b1, 3);
    gear = 4'd8;
    cycle(1'b0);
    check("gear change from 2 to 8 keeps the level", level, 30 * 256 + 128 + 192 - 1);

    // Saturate at the top
    preload(6'd62);
    gear = 4'd0;
    run(1'b1, 5);
    check("saturation at the top, level", level, 16383);
    check("saturation at the top, fine code", fine, 63);
    cycle(1'b0);
    check("first late step away from the top", level, 16383 - 256);

    // Saturate at the bottom
    preload(6'd1);
    run(1'b0, 4);
    check("saturation at the bottom, level", level, 0);
    check("saturation at the bottom, fine code", fine, 0);
    gear = 4'd3;
    cycle(1'b1);
    check("first early step away from the bottom", level, 32);

    // Dither against the level
    gear = 4'd8;
    preload(6'd25);
    check_average("dither average at 25.5");
    run(1'b1, 37);
    check_average("dither average at 25 + 165/256");
    run(1'b1, 90);
    check_average("dither average at 25 + 255/256");
    preload(6'd12);
    run(1'b0, 101);
    check_average("dither average at 12 + 27/256");
    preload(6'd62);
    run(1'b1, 120);
    check_average("dither average at 62 + 248/256");
    preload(6'd0);
    run(1'b0, 127);
    check_average("dither average at 0 + 1/256");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "integrator bench: failed");
    $finish;
  end

endmodule
