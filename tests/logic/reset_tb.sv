// Controller reset test

`timescale 1ps/1ps

module reset_tb;

  localparam int SEED = 20261220;
  localparam int OUTPUT_BITS = 58;
  localparam int RESET_CYCLES = 8;
  localparam int RUN_CYCLES = 512;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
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
  integer                 seed = SEED;
  integer                 samples = 0;
  logic                   checking = 1'b0;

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

  // Sample the outputs twice a cycle
  always @(ref_clk) begin
    #100;
    if (checking) begin
      unknown_seen = unknown_seen | mark(outputs);
      samples++;
    end
  end

  // Hold reset, check it, and release it between clock edges
  task automatic release_reset(input string name);
    repeat (2) @(posedge ref_clk);
    checking = 1'b1;
    repeat (RESET_CYCLES - 2) @(posedge ref_clk);
    if (restart !== 1'b1 || lock !== 1'b0 || fail !== 1'b0 || busy !== 1'b0 || pfd_en !== 1'b0)
      $fatal(1, "reset test: flags not at their reset values in the %s reset", name);
    #1300 rst_n = 1'b1;
    $display("reset test: %s reset released at %0t ps", name, $time);
    repeat (RUN_CYCLES) @(posedge ref_clk);
  endtask

  initial begin
    integer unknown;

    $display("reset test: started, seed %0d", SEED);

    // Check the flags on a known vector
    if ($bits(outputs) != OUTPUT_BITS)
      $fatal(1, "reset test: %0d output bits, expected %0d", $bits(outputs), OUTPUT_BITS);
    if (mark({{(OUTPUT_BITS - 8){1'b0}}, 8'bx0z1_0101}) != {{(OUTPUT_BITS - 8){1'b0}}, 8'b1010_0000})
      $fatal(1, "reset test: the unknown flags fail on a known vector");

    // Power up in reset, with no falling edge on rst_n
    release_reset("power-up");

    // Assert reset between clock edges while the inputs run
    #700 rst_n = 1'b0;
    $display("reset test: second reset asserted at %0t ps", $time);
    release_reset("second");
    checking = 1'b0;

    if (samples < 4 * RUN_CYCLES)
      $fatal(1, "reset test: only %0d samples taken", samples);
    unknown = $countones(unknown_seen);
    $display("reset test: %0d samples of %0d output bits", samples, OUTPUT_BITS);
    $display("reset_unknown = %0d", unknown);
    if (unknown != 0)
      $fatal(1, "reset test: %0d output bits unknown after reset", unknown);
    $finish;
  end

endmodule
