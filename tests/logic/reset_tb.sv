// Controller reset test

`timescale 1ps/1ps

module reset_tb;

  localparam int SEED = 20261220;
  localparam int OUTPUT_BITS = 58;
  localparam int RESET_CYCLES = 8;
  localparam int RUN_CYCLES = 512;

  // Output values in reset, in the order of outputs
  localparam logic [OUTPUT_BITS-1:0] RESET_VALUE = {32'd0, 1'b0, 8'd128, 6'd32, 4'd4, 2'd0, 1'b0, 1'b1, 3'b000};

  // The fine code's reset is synchronous, so it is checked only from the first reference edge in reset
  localparam logic [OUTPUT_BITS-1:0] FINE_BITS = {33'd0, 8'd0, 6'h3f, 11'd0};

  localparam logic [OUTPUT_BITS-1:0] FAIL_BIT = 58'd2;
  localparam logic [OUTPUT_BITS-1:0] BUSY_BIT = 58'd1;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        fb = 1'b0;
  logic        early = 1'b0;
  logic        bus_valid = 1'b0;
  logic        bus_write = 1'b0;
  logic [2:0]  bus_addr = 3'd0;
  logic [31:0] bus_wdata = 32'd0;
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

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown_seen = '0;
  logic [OUTPUT_BITS-1:0] wrong_seen = '0;
  integer                 seed = SEED;
  integer                 samples = 0;
  integer                 reset_samples = 0;
  logic                   checking = 1'b0;
  logic                   edge_in_reset = 1'b0;

  slotune_ctrl dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .early(early),
    .bus_valid(bus_valid), .bus_write(bus_write), .bus_addr(bus_addr), .bus_wdata(bus_wdata),
    .bus_rdata(bus_rdata), .bus_error(bus_error),
    .band(band), .fine(fine), .pump(pump), .m(m),
    .pfd_en(pfd_en), .restart(restart), .lock(lock), .fail(fail), .busy(busy)
  );

  assign outputs = {bus_rdata, bus_error, band, fine, pump, m, pfd_en, restart, lock, fail, busy};

  always #2000 ref_clk = ~ref_clk;

  // Flag the bits that are X or Z
  function automatic logic [OUTPUT_BITS-1:0] mark(input logic [OUTPUT_BITS-1:0] value);
    for (int i = 0; i < OUTPUT_BITS; i++)
      mark[i] = value[i] !== 1'b0 && value[i] !== 1'b1;
  endfunction

  // Flag the bits of the mask that are unknown or differ from their reset value
  function automatic logic [OUTPUT_BITS-1:0] wrong(input logic [OUTPUT_BITS-1:0] value,
                                                    input logic [OUTPUT_BITS-1:0] mask);
    for (int i = 0; i < OUTPUT_BITS; i++)
      wrong[i] = mask[i] && value[i] !== RESET_VALUE[i];
  endfunction

  // Check the reset values right after rst_n falls, before any clock edge
  always @(negedge rst_n) begin
    edge_in_reset = 1'b0;
    #1;
    wrong_seen = wrong_seen | wrong(outputs, ~FINE_BITS);
    reset_samples++;
  end

  // Note the first reference edge in reset
  always @(posedge ref_clk)
    if (!rst_n)
      edge_in_reset = 1'b1;

  // Drive random inputs away from the clock edges
  always @(negedge ref_clk) begin
    early     <= $random(seed);
    bus_valid <= $random(seed);
    bus_write <= $random(seed);
    bus_addr  <= $random(seed);
    bus_wdata <= $random(seed);
  end

  // Toggle fb at random times
  initial begin
    forever begin
      #(500 + ($unsigned($random(seed)) % 3000));
      fb = ~fb;
    end
  end

  // Sample the outputs twice a cycle, against the reset values while rst_n is low
  always @(ref_clk) begin
    #100;
    if (checking) begin
      unknown_seen = unknown_seen | mark(outputs);
      samples++;
      if (!rst_n) begin
        wrong_seen = wrong_seen | wrong(outputs, edge_in_reset ? '1 : ~FINE_BITS);
        reset_samples++;
      end
    end
  end

  // Pull rst_n low between clock edges, hold it, and release it between clock edges
  task automatic pulse_reset(input string name, input int delay);
    #(delay);
    $display("reset test: %0d output bits unknown or off their reset value before the %s reset",
             $countones(wrong(outputs, '1)), name);
    rst_n = 1'b0;
    checking = 1'b1;
    $display("reset test: %s reset asserted at %0t ps", name, $time);
    repeat (RESET_CYCLES) @(posedge ref_clk);
    #1300 rst_n = 1'b1;
    $display("reset test: %s reset released at %0t ps", name, $time);
    repeat (RUN_CYCLES) @(posedge ref_clk);
  endtask

  initial begin
    integer unknown;
    integer wrong_count;
    integer counted;

    $display("reset test: started, seed %0d", SEED);

    // Check the flags on known vectors
    if ($bits(outputs) != OUTPUT_BITS)
      $fatal(1, "reset test: %0d output bits, expected %0d", $bits(outputs), OUTPUT_BITS);
    if (mark({{(OUTPUT_BITS - 8){1'b0}}, 8'bx0z1_0101}) != {{(OUTPUT_BITS - 8){1'b0}}, 8'b1010_0000})
      $fatal(1, "reset test: the unknown flags fail on a known vector");
    if (wrong(RESET_VALUE ^ FAIL_BIT ^ FINE_BITS, ~FINE_BITS) != FAIL_BIT ||
        wrong({RESET_VALUE[OUTPUT_BITS-1:1], 1'bx}, '1) != BUSY_BIT || wrong(RESET_VALUE, '1) != '0)
      $fatal(1, "reset test: the reset value flags fail on a known vector");

    // Start with rst_n high, so that the first reset has a falling edge
    pulse_reset("first", 1);

    // Assert reset again while the inputs run
    pulse_reset("second", 700);
    checking = 1'b0;

    if (samples < 4 * RUN_CYCLES || reset_samples < 4 * RESET_CYCLES)
      $fatal(1, "reset test: only %0d samples taken, %0d of them in reset", samples, reset_samples);
    unknown = $countones(unknown_seen);
    wrong_count = $countones(wrong_seen);
    counted = $countones(unknown_seen | wrong_seen);
    $display("reset test: %0d samples of %0d output bits, %0d of them in reset", samples, OUTPUT_BITS, reset_samples);
    $display("reset test: output bits off their reset value in reset: %0d, unknown at some sample: %0d", wrong_count,
             unknown);
    $display("reset_unknown = %0d", counted);
    if (counted != 0)
      $fatal(1, "reset test: %0d output bits unknown or off their reset value", counted);
    $finish;
  end

endmodule
