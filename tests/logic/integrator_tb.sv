// Integral path accumulator testbench

`timescale 1ps/1ps

module integrator_tb;

  // Level in 1024ths of a fine code
  localparam int SPAN = 1024;
  localparam int HALF = 512;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        load = 1'b0;
  logic        hold = 1'b0;
  logic        early = 1'b0;
  logic [3:0]  gear = 4'd2;
  logic [5:0]  preset = 6'd0;
  logic [15:0] level;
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
  // Alternate the decisions at the finest gear, so the level moves by one step and its mean is known.
  task automatic check_average(input string name);
    integer total;
    real    level_sum;
    real    average;
    real    target;
    real    miss;
    total = 0;
    level_sum = 0.0;
    gear = 4'd10;
    for (int i = 0; i < 2 * SPAN; i++) begin
      cycle(i % 2 == 0);
      total += fine;
      level_sum += level;
    end
    average = total / (2.0 * SPAN);
    target = level_sum / (2.0 * SPAN) / SPAN;
    miss = average - target;
    if (miss < 0.0)
      miss = -miss;
    if (miss <= 1.0 / SPAN) begin
      passed++;
      $display("pass  %-44s average %0.6f for %0.6f", name, average, target);
    end else begin
      failed++;
      $display("FAIL  %-44s average %0.6f for %0.6f, off by %0.6f LSB", name, average, target, miss);
    end
  endtask

  // Hold and watch the level and the fine code
  task automatic check_hold(input string name);
    integer moves;
    logic [15:0] level_held;
    logic [5:0]  fine_held;
    moves = 0;
    hold = 1'b1;
    @(posedge clk);
    @(negedge clk);
    level_held = level;
    fine_held = fine;
    for (int i = 0; i < SPAN; i++) begin
      cycle(i % 3 == 0);
      if (level != level_held || fine != fine_held)
        moves++;
    end
    hold = 1'b0;
    check(name, moves, 0);
  endtask

  initial begin
    $display("integrator bench: started");

    // Preset through reset
    preset = 6'd37;
    @(negedge clk);
    @(negedge clk);
    check("reset loads the preset into the level", level, 37 * SPAN + HALF);
    check("reset loads the preset into the fine code", fine, 37);
    rst_n = 1'b1;

    // Preset through load
    preload(6'd20);
    check("load sets the level to preset plus one half", level, 20 * SPAN + HALF);
    check("load sets the fine code to the preset", fine, 20);

    // Step at gear 2
    gear = 4'd2;
    run(1'b1, 10);
    check("gear 2, ten early decisions", level, 20 * SPAN + HALF + 10 * 256);
    run(1'b0, 14);
    check("gear 2, then fourteen late decisions", level, 20 * SPAN + HALF - 4 * 256);
    check("gear 2 fine code follows the integer part", fine >= 19 && fine <= 20, 1);

    // Step at gear 8
    preload(6'd40);
    gear = 4'd8;
    run(1'b1, 7);
    run(1'b0, 3);
    check("gear 8, seven early then three late", level, 40 * SPAN + HALF + 4 * 4);
    run(1'b0, 200);
    check("gear 8, two hundred late decisions", level, 40 * SPAN + HALF + 16 - 800);

    // Step at gear 10, the finest
    preload(6'd30);
    gear = 4'd10;
    run(1'b1, 7);
    run(1'b0, 3);
    check("gear 10, seven early then three late", level, 30 * SPAN + HALF + 4);
    preload(6'd30);
    run(1'b1, SPAN);
    check("gear 10, 1024 early decisions move one code", level, 31 * SPAN + HALF);

    // Take a gear above 10 as 10
    preload(6'd30);
    gear = 4'd15;
    run(1'b1, 5);
    check("gear 15 steps as gear 10", level, 30 * SPAN + HALF + 5);

    // Change gear without moving the level
    preload(6'd30);
    gear = 4'd2;
    run(1'b1, 3);
    gear = 4'd10;
    cycle(1'b0);
    check("gear change from 2 to 10 keeps the level", level, 30 * SPAN + HALF + 3 * 256 - 1);

    // Saturate at the top
    preload(6'd62);
    gear = 4'd0;
    run(1'b1, 5);
    check("saturation at the top, level", level, 65535);
    check("saturation at the top, fine code", fine, 63);
    cycle(1'b0);
    check("first late step away from the top", level, 65535 - SPAN);

    // Saturate at the bottom
    preload(6'd1);
    run(1'b0, 4);
    check("saturation at the bottom, level", level, 0);
    check("saturation at the bottom, fine code", fine, 0);
    gear = 4'd3;
    cycle(1'b1);
    check("first early step away from the bottom", level, 128);

    // Hold the fine code still
    preload(6'd25);
    check_hold("hold at 25.5 keeps level and fine code");
    gear = 4'd10;
    run(1'b1, 301);
    check_hold("hold at 25 + 813/1024 keeps both");

    // Dither against the level
    preload(6'd25);
    check_average("dither average at 25.5");
    run(1'b1, 165);
    check_average("dither average at 25 + 677/1024");
    run(1'b1, 346);
    check_average("dither average at 25 + 1023/1024");
    preload(6'd12);
    run(1'b0, 485);
    check_average("dither average at 12 + 27/1024");
    preload(6'd62);
    run(1'b1, 508);
    check_average("dither average at 62 + 1020/1024");
    preload(6'd0);
    run(1'b0, 511);
    check_average("dither average at 0 + 1/1024");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "integrator bench: failed");
    $finish;
  end

endmodule
