// Controller testbench

`timescale 1ps/1fs

module ctrl_tb;

  // GAIN reset values
  localparam logic [3:0] ACQUIRE_GEAR = 4'd2;
  localparam logic [3:0] TRACK_GEAR = 4'd10;
  localparam logic [3:0] MAP_OFFSET = 4'd5;
  localparam logic [3:0] MAP_SLOPE = 4'd1;
  localparam logic [5:0] FINE_STEP = 6'd19;

  // Ring model: frequency in GHz is scale / (C0 + band * CB + fine * CF)
  // A band step equals GAIN's reset fine codes per band step.
  localparam real C0 = 0.1111;
  localparam real CF = 8.1e-5;
  localparam real CB = FINE_STEP * CF;
  localparam real REF_PS = 4000.0;
  localparam real DIVIDER_PS = 50.0;
  localparam real PROPORTIONAL = 0.02;
  localparam real PROPORTIONAL_RANGE = 100.0;

  // Cycle limits
  localparam int COLD_LIMIT = 750;
  localparam int RELOCK_LIMIT = 250;
  localparam int WATCHDOG = 2048;

  // Sequencer states
  localparam int IDLE = 0;
  localparam int TRACK = 10;
  localparam int FAILED = 11;

  // Codes written by the bench
  localparam logic [31:0] OTHER_CODE = 32'h0002_5a5a;
  localparam logic [31:0] SAME_CODE = 32'h0003_0f0f;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        fb = 1'b1;
  logic        ring = 1'b0;
  logic        divided = 1'b1;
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

  logic [5:0]  fine_latched = 6'd32;
  real         scale = 1.0;
  integer      map_offset = MAP_OFFSET;
  integer      map_slope = MAP_SLOPE;
  logic        stuck = 1'b0;
  logic        deadbeat = 1'b0;
  logic        lead = 1'b0;
  event        realign;
  logic        decision = 1'b0;
  real         correction = 0.0;
  real         stretch = 0.0;
  integer      edges = 0;
  realtime     released = 0.0;
  logic        first_pending = 1'b0;
  real         first_periods = 0.0;
  real         first_least = 1.0e9;
  real         first_most = -1.0e9;

  integer passed = 0;
  integer failed = 0;
  integer cycle = 0;
  integer search_pfd_errors = 0;
  integer hold_errors = 0;
  integer flag_errors = 0;
  integer gear_errors = 0;
  integer releases = 0;
  integer searched = 0;
  integer held = 0;
  integer stored;
  integer settle_turns = -1;
  logic   acquiring = 1'b0;
  logic        refusal = 1'b0;
  logic        store_write_armed = 1'b0;
  logic        store_write_busy = 1'b0;
  logic        store_write_done = 1'b0;
  logic [2:0]  store_write_addr = 3'd0;
  logic [31:0] store_write_data = 32'd0;

  slotune_ctrl dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .early(early),
    .bus_valid(bus_valid), .bus_write(bus_write), .bus_addr(bus_addr), .bus_wdata(bus_wdata),
    .bus_rdata(bus_rdata), .bus_error(bus_error),
    .band(band), .fine(fine), .pump(pump), .m(m),
    .pfd_en(pfd_en), .restart(restart), .lock(lock), .fail(fail), .busy(busy)
  );

  always #2000 ref_clk = ~ref_clk;

  always @(posedge ref_clk)
    cycle++;

  // Latch the fine code after the falling edge
  always @(negedge ref_clk)
    fine_latched <= fine;

  // Sample the feedback and retime the decision
  // With deadbeat set, the decision is the sign of the ring's frequency error in the last cycle, which
  // is what a proportional path that nulls the phase error within every feedback period leaves.
  always @(posedge ref_clk) begin
    decision = deadbeat ? ring_ghz() > 0.5 * (6 + m) : fb;
    early <= stuck ? 1'b1 : decision;
  end

  function automatic real ring_ghz();
    return scale / (C0 + band * CB + fine_latched * CF);
  endfunction

  function automatic real model_ghz(input integer code_band, input integer code_fine);
    return scale / (C0 + code_band * CB + code_fine * CF);
  endfunction

  // Measure the phase of a feedback edge against the nearest reference edge
  // Rising reference edges fall at odd multiples of half a reference period.
  function automatic real phase_error(input real when);
    real cycles;
    cycles = (when - 0.5 * REF_PS) / REF_PS;
    return when - 0.5 * REF_PS - REF_PS * $floor(cycles + 0.5);
  endfunction

  // Run the ring freely
  // The pump's correction is spread over the half periods of the next feedback period. With lead
  // set, the ring rises 1 ps after each release, so the first feedback edge comes as early as it can.
  initial begin
    forever begin
      fork
        #(500.0 / ring_ghz() + stretch);
        begin
          @(realign);
          ring = 1'b0;
          #1;
        end
      join_any
      disable fork;
      ring = ~ring;
    end
  end

  always @(negedge restart)
    if (lead)
      -> realign;

  // Divide the ring by 2M
  // restart holds fb high. Counting the first rising ring edge after the release as edge 1, the
  // divider output falls on edge 2 floor(M/2) and rises on edge 2M, as the transistor dividers do,
  // so the first feedback edge comes N - 1 to N ring periods after the release.
  always @(posedge ring or posedge restart) begin
    if (restart) begin
      edges = 0;
      divided = 1'b1;
      stretch = 0.0;
    end else begin
      edges++;
      if (edges == 2 * ((6 + m) / 2))
        divided = 1'b0;
      if (edges == 2 * (6 + m)) begin
        divided = 1'b1;
        edges = 0;
      end
    end
  end

  always @(divided)
    fb <= #(DIVIDER_PS) divided;

  // Correct the next feedback period
  // The PFD and pump act as a proportional correction of 2% of the phase error a pump unit, limited
  // to 2.5% of a period as the pump's range on vp is.
  always @(posedge fb) begin
    correction = pfd_en ? -PROPORTIONAL * pump * phase_error($realtime) : 0.0;
    if (correction > PROPORTIONAL_RANGE)
      correction = PROPORTIONAL_RANGE;
    if (correction < -PROPORTIONAL_RANGE)
      correction = -PROPORTIONAL_RANGE;
    stretch = correction / (4.0 * (6 + m));
  end

  // Measure the first feedback edge in ring periods
  always @(negedge restart) begin
    released = $realtime;
    first_pending = 1'b1;
  end

  always @(posedge fb) begin
    if (first_pending && !restart) begin
      first_pending = 1'b0;
      first_periods = ($realtime - released - DIVIDER_PS) * ring_ghz() / 1000.0;
      first_periods = first_periods - 2 * (6 + m);
      if (first_periods < first_least)
        first_least = first_periods;
      if (first_periods > first_most)
        first_most = first_periods;
    end
  end

  // Watch the sequence every cycle
  always @(negedge ref_clk) begin
    if (rst_n) begin
      if (dut.state >= 1 && dut.state <= 6 && pfd_en)
        search_pfd_errors++;
      if ((dut.state == 1 || dut.state == 4) && !restart)
        hold_errors++;
      if (!refusal && ((lock && (fail || busy)) || (fail && busy)))
        flag_errors++;
      if ((dut.state == 8 && dut.gear != ACQUIRE_GEAR) || (dut.state == 9 && dut.gear != 4) ||
          (dut.state == TRACK && dut.gear != TRACK_GEAR))
        gear_errors++;
    end
  end

  always @(negedge restart)
    if (dut.state == 2 || dut.state == 5)
      releases++;

  // Record the turns behind each move to the settling gear
  always @(posedge ref_clk) begin
    if (dut.state == 8)
      acquiring = 1'b1;
    if (dut.state == 9 && acquiring) begin
      acquiring = 1'b0;
      settle_turns = dut.sequencer.reversals;
    end
  end

  // Write a CODEn on the edge that stores the codes at lock
  // The store is decided from registered signals, so it is known half a cycle ahead.
  always @(negedge ref_clk) begin
    if (store_write_armed && dut.store) begin
      bus_valid = 1'b1;
      bus_write = 1'b1;
      bus_addr = store_write_addr;
      bus_wdata = store_write_data;
      store_write_armed = 1'b0;
      store_write_busy = 1'b1;
      store_write_done = 1'b1;
    end else if (store_write_busy) begin
      bus_valid = 1'b0;
      bus_write = 1'b0;
      store_write_busy = 1'b0;
    end
  end

  always @(posedge ref_clk) begin
    if (dut.state >= 1 && dut.state <= 6)
      searched = 1;
    if (!pfd_en)
      held++;
  end

  task automatic check(input string name, input integer got, input integer want);
    if (got == want) begin
      passed++;
      $display("pass  %-52s %0d", name, got);
    end else begin
      failed++;
      $display("FAIL  %-52s %0d, expected %0d", name, got, want);
    end
  endtask

  task automatic check_within(input string name, input integer got, input integer low, input integer high);
    if (got >= low && got <= high) begin
      passed++;
      $display("pass  %-52s %0d", name, got);
    end else begin
      failed++;
      $display("FAIL  %-52s %0d, expected %0d to %0d", name, got, low, high);
    end
  endtask

  // Bus accesses, driven away from the rising edge
  task automatic bus_put(input logic [2:0] address, input logic [31:0] data);
    @(negedge ref_clk);
    bus_valid = 1'b1;
    bus_write = 1'b1;
    bus_addr = address;
    bus_wdata = data;
    @(negedge ref_clk);
    bus_valid = 1'b0;
    bus_write = 1'b0;
  endtask

  task automatic bus_get(input logic [2:0] address, output logic [31:0] data, output logic error);
    @(negedge ref_clk);
    bus_valid = 1'b1;
    bus_write = 1'b0;
    bus_addr = address;
    @(negedge ref_clk);
    bus_valid = 1'b0;
    data = bus_rdata;
    error = bus_error;
  endtask

  task automatic command(input integer ratio, input logic cold);
    bus_put(3'd0, {27'd0, !cold, cold, ratio[1:0], 1'b1});
    repeat (2) @(posedge ref_clk);
  endtask

  // Wait for lock or failure
  task automatic settle(output integer cycles);
    integer begun;
    begun = cycle;
    while (!lock && !fail && cycle - begun < 4 * WATCHDOG)
      @(posedge ref_clk);
    cycles = cycle - begun;
  endtask

  // Find the band that the search must end on
  function automatic integer expected_band(input real target);
    integer best;
    best = 0;
    for (int b = 0; b < 256; b++)
      if (model_ghz(b, 32) >= target)
        best = b;
    return best;
  endfunction

  function automatic integer mapped_pump(input integer code_band);
    integer sum;
    sum = map_offset + ((map_slope * code_band) >> 5);
    return sum < 4 ? 4 : sum > 15 ? 15 : sum;
  endfunction

  task automatic cold_start(input string name, input integer ratio, input integer trials, output integer cycles);
    logic [31:0] data;
    logic        error;
    real         target;
    integer      band_searched;
    target = 0.25 * 2 * (6 + ratio);
    releases = 0;
    searched = 0;
    $display("ctrl bench: %s, cold start at N = %0d, model %0.3f", name, 2 * (6 + ratio), scale);
    command(ratio, 1'b1);
    settle(cycles);
    check(.name({name, ": lock flag"}), .got(lock), .want(1));
    check_within({name, ": cycles to lock"}, cycles, 1, COLD_LIMIT);
    check(.name({name, ": search trials"}), .got(releases), .want(trials));
    check_within({name, ": band against the model"}, band, expected_band(target), expected_band(target) + 1);
    check(.name({name, ": m"}), .got(m), .want(ratio));
    check(.name({name, ": pump map"}), .got(pump), .want(mapped_pump(band)));
    bus_get(3'd2 + ratio[2:0], data, error);
    check(.name({name, ": stored band"}), .got(data[7:0]), .want(band));
    check_within({name, ": stored fine"}, data[13:8], fine - 2, fine + 2);
    check(.name({name, ": stored pump and valid"}), .got(data[18:14]), .want({1'b1, pump}));
    bus_get(3'd1, data, error);
    check(.name({name, ": STATUS bus error, state, busy, fail, lock"}), .got({data[8:4], data[2:0]}),
          .want({1'b0, 4'd10, 3'b001}));
  endtask

  // Watch the fine code while the accumulator is held
  task automatic check_still(input string name, input integer state_code);
    integer moves;
    logic [5:0] first;
    moves = 0;
    @(negedge ref_clk);
    first = fine;
    repeat (256) begin
      @(negedge ref_clk);
      if (fine != first)
        moves++;
    end
    check(.name({name, ": state"}), .got(dut.state), .want(state_code));
    check(.name({name, ": fine code changes in 256 cycles"}), .got(moves), .want(0));
  endtask

  // Write GAIN and expect it refused or taken
  task automatic gain_write(input string name, input logic [31:0] value, input logic refused);
    logic [31:0] gain_old;
    logic [31:0] data;
    logic        error;
    bus_get(3'd6, gain_old, error);
    bus_put(3'd6, value);
    check(.name({name, ": bus_error"}), .got(bus_error), .want(refused));
    bus_get(3'd6, data, error);
    check(.name({name, ": GAIN afterwards"}), .got(data), .want(refused ? gain_old : value));
    bus_get(3'd1, data, error);
  endtask

  task automatic failure(input string name, input integer ratio, input integer want_band, output integer cycles);
    releases = 0;
    $display("ctrl bench: %s, cold start at N = %0d, model %0.3f", name, 2 * (6 + ratio), scale);
    command(ratio, 1'b1);
    settle(cycles);
    check(.name({name, ": fail flag"}), .got(fail), .want(1));
    check(.name({name, ": lock flag"}), .got(lock), .want(0));
    check(.name({name, ": busy flag"}), .got(busy), .want(0));
    check(.name({name, ": trials and end check"}), .got(releases), .want(9));
    check(.name({name, ": band"}), .got(band), .want(want_band));
    check(.name({name, ": state"}), .got(dut.state), .want(FAILED));
  endtask

  initial begin
    logic [31:0] data;
    logic        error;
    integer      cycles;
    integer      band_before;
    integer      begun;
    logic [31:0] code;

    $display("ctrl bench: started");
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);

    // Registers after reset
    $display("ctrl bench: registers");
    bus_get(3'd6, data, error);
    check(.name("GAIN reset value"), .got(data),
          .want({10'd0, FINE_STEP, MAP_SLOPE, MAP_OFFSET, TRACK_GEAR, ACQUIRE_GEAR}));
    bus_get(3'd1, data, error);
    check(.name("STATUS after reset"), .got(data), .want(0));
    check(.name("restart held after reset"), .got(restart), .want(1));
    bus_put(3'd3, 32'h0007_ffff);
    bus_get(3'd3, data, error);
    check(.name("CODE1 written and read"), .got(data), .want(32'h0007_ffff));
    bus_put(3'd3, 32'd0);
    bus_get(3'd7, data, error);
    check(.name("read of register 7 raises bus_error"), .got({error, data}), .want({1'b1, 32'd0}));
    bus_put(3'd1, 32'hffff_ffff);
    check(.name("write to STATUS raises bus_error"), .got(bus_error), .want(1));
    bus_get(3'd1, data, error);
    check(.name("STATUS reports the bus error"), .got(data[8]), .want(1));
    bus_get(3'd1, data, error);
    check(.name("STATUS read clears the bus error"), .got(data[8]), .want(0));
    bus_put(3'd0, 32'h0000_001d);
    bus_get(3'd0, data, error);
    check(.name("CTRL reads start and relock as 0"), .got(data), .want(32'h0000_0005));
    bus_put(3'd0, 32'd0);

    // GAIN limits
    gain_write("fine step 3", {10'd0, 6'd3, MAP_SLOPE, MAP_OFFSET, TRACK_GEAR, ACQUIRE_GEAR}, 1'b1);
    gain_write("fine step 57", {10'd0, 6'd57, MAP_SLOPE, MAP_OFFSET, TRACK_GEAR, ACQUIRE_GEAR}, 1'b1);
    gain_write("tracking gear 11", {10'd0, FINE_STEP, MAP_SLOPE, MAP_OFFSET, 4'd11, ACQUIRE_GEAR}, 1'b1);
    gain_write("acquisition gear 15", {10'd0, FINE_STEP, MAP_SLOPE, MAP_OFFSET, TRACK_GEAR, 4'd15}, 1'b1);
    gain_write("fine step 4, gears 10", {10'd0, 6'd4, MAP_SLOPE, MAP_OFFSET, 4'd10, 4'd10}, 1'b0);
    gain_write("fine step 56, gears 0", {10'd0, 6'd56, MAP_SLOPE, MAP_OFFSET, 4'd0, 4'd0}, 1'b0);
    bus_put(3'd6, {10'd0, FINE_STEP, MAP_SLOPE, MAP_OFFSET, TRACK_GEAR, ACQUIRE_GEAR});

    // Leave a bus error for the first cold start to clear
    bus_get(3'd7, data, error);
    check(.name("bus error before the first cold start"), .got(error), .want(1));

    // Cold starts, writing CODE1 on the edge that stores the codes
    store_write_addr = 3'd3;
    store_write_data = OTHER_CODE;
    store_write_done = 1'b0;
    store_write_armed = 1'b1;
    cold_start("N = 16", 2, 8, cycles);
    bus_get(3'd3, data, error);
    check(.name("N = 16: write to CODE1 with the store"), .got(store_write_done), .want(1));
    check(.name("N = 16: CODE1 written in the store's cycle"), .got(data), .want(OTHER_CODE));
    store_write_data = SAME_CODE;
    store_write_done = 1'b0;
    store_write_armed = 1'b1;
    cold_start("N = 14", 1, 8, cycles);
    bus_get(3'd3, data, error);
    check(.name("N = 14: write to CODE1 with the store"), .got(store_write_done), .want(1));
    check(.name("N = 14: store kept over the write to CODE1"), .got(data[18] && data != SAME_CODE), .want(1));

    // Relock with the ring moved by six fine codes
    $display("ctrl bench: relock to N = 16 with the ring 0.2%% fast");
    bus_get(3'd4, code, error);
    scale = 1.002;
    searched = 0;
    held = 0;
    command(2, 1'b0);
    settle(cycles);
    check(.name("relock: lock flag"), .got(lock), .want(1));
    check_within("relock: cycles to lock", cycles, 1, RELOCK_LIMIT);
    check(.name("relock: no band search"), .got(searched), .want(0));
    check(.name("relock: cycles with the pump held off"), .got(held), .want(1));
    check_within("relock: band kept", band, code[7:0], code[7:0] + 1);
    check(.name("relock: m"), .got(m), .want(2));
    check_within("relock: fine code moved up", fine, code[13:8] + 2, code[13:8] + 12);

    // Refuse a relock to the empty CODE3 and keep the loop running
    $display("ctrl bench: relock to the empty CODE3 from lock");
    begin
      logic [31:0] ctrl_old;
      logic [5:0]  fine_before;
      logic [20:0] kept;
      integer      changes;
      integer      fine_off;
      bus_get(3'd0, data, error);
      ctrl_old = data;
      repeat (2) @(posedge ref_clk);
      @(negedge ref_clk);
      fine_before = fine;
      kept = {dut.state, band, pump, m, pfd_en, restart, lock};
      refusal = 1'b1;
      bus_put(3'd0, {27'd0, 1'b1, 1'b0, 2'd3, 1'b1});
      changes = 0;
      fine_off = 0;
      repeat (64) begin
        @(negedge ref_clk);
        if ({dut.state, band, pump, m, pfd_en, restart, lock} != kept)
          changes++;
        if (fine > fine_before + 1 || fine + 1 < fine_before)
          fine_off++;
      end
      check(.name("refused relock: fail flag"), .got(fail), .want(1));
      check(.name("refused relock: state, codes, m, pfd_en, restart, lock kept"), .got(changes), .want(0));
      check(.name("refused relock: fine code within 1 of its value"), .got(fine_off), .want(0));
      bus_get(3'd0, data, error);
      check(.name("refused relock: CTRL kept"), .got(data), .want(ctrl_old));
      bus_get(3'd1, data, error);
      check(.name("refused relock: STATUS state, fail and lock"), .got({data[7:4], data[1:0]}), .want({4'd10, 2'b11}));

      // Stop, and hold the fine code still
      bus_put(3'd0, ctrl_old & ~32'd1);
      check_still("idle after the refusal", IDLE);
      check(.name("idle after the refusal: fail flag kept"), .got(fail), .want(1));

      // Clear fail with a relock that is taken
      command(2, 1'b0);
      refusal = 1'b0;
      settle(cycles);
      check(.name("relock after the refusal: lock and fail"), .got({lock, fail}), .want(2'b10));
    end

    // Lose lock with the ring 1.5% fast, which needs a band step
    $display("ctrl bench: loss of lock with the ring 1.5%% fast");
    band_before = band;
    scale = 1.017;
    while (lock && cycle < 100000)
      @(posedge ref_clk);
    check(.name("loss: lock dropped"), .got(lock), .want(0));
    check(.name("loss: busy raised"), .got(busy), .want(1));
    settle(cycles);
    check(.name("loss: lock flag again"), .got(lock), .want(1));
    check(.name("loss: fail flag"), .got(fail), .want(0));
    check_within("loss: band stepped up", band, band_before + 1, band_before + 2);

    // Lose lock on a stray feedback edge with the ring 10% fast
    // The step is beyond the proportional path's range, so each feedback edge comes 7.5% of a period earlier
    // than the last or more, and lock falls once one has strayed half a period (7 cycles), within the
    // mid-period count's 2 cycles and up to 3 more to the bench's edge. Each stray steers the band up and
    // restarts the loop, until it pulls in again.
    $display("ctrl bench: loss of lock with the ring 10%% fast");
    band_before = band;
    scale = 1.017 * 1.1;
    begun = cycle;
    while (lock && cycle - begun < 1000)
      @(posedge ref_clk);
    check_within("slip: cycles to loss", cycle - begun, 1, 12);
    check(.name("slip: fine code off the rails"), .got(fine > 0 && fine < 63), .want(1));
    settle(cycles);
    check(.name("slip: lock flag again"), .got(lock), .want(1));
    check(.name("slip: fail flag"), .got(fail), .want(0));
    check_within("slip: cycles from loss to lock", cycles, 1, WATCHDOG - 1);
    check(.name("slip: band steered up to one that reaches the target"),
          .got(band > band_before && model_ghz(band, 0) >= 0.5 * (6 + m) && model_ghz(band, 63) <= 0.5 * (6 + m)), .want(1));
    check_within("slip: ring within 0.2% of the target in permille", $rtoi(1000.0 * model_ghz(band, fine) / (0.5 * (6 + m))),
                 998, 1002);
    begun = cycle;
    while (lock && !fail && cycle - begun < 1000)
      @(posedge ref_clk);
    check(.name("slip: lock held for 1000 cycles"), .got(cycle - begun), .want(1000));
    scale = 1.0;

    // Unreachable targets
    scale = 0.3;
    failure("slow ring", 3, 0, cycles);
    check_within("slow ring: cycles to fail", cycles, 9 * 38, 9 * 38 + 4);
    check_still("slow ring, failed", FAILED);
    scale = 5.0;
    failure("fast ring", 0, 255, cycles);
    scale = 1.0;

    // Relock from an empty code
    $display("ctrl bench: relock from the empty CODE3");
    command(3, 1'b0);
    repeat (3) @(posedge ref_clk);
    check(.name("empty code: fail flag"), .got(fail), .want(1));
    check(.name("empty code: busy flag"), .got(busy), .want(0));

    // Time out with the sampler stuck early
    $display("ctrl bench: sampler stuck early");
    stuck = 1'b1;
    command(2, 1'b1);
    settle(cycles);
    check(.name("stuck sampler: fail flag"), .got(fail), .want(1));
    check_within("stuck sampler: cycles to fail", cycles, WATCHDOG - 2, WATCHDOG + 2);
    stuck = 1'b0;

    // Targets at the end bands, reachable only by the fine code
    scale = 4.5 * (C0 + 20 * CF);
    cold_start("band 0 end", 3, 9, cycles);
    check(.name("band 0 end: band"), .got(band), .want(0));
    scale = 3.0 * (C0 + 255 * CB + 50 * CF);
    cold_start("band 255 end", 0, 9, cycles);
    check(.name("band 255 end: band"), .got(band), .want(255));

    // Reach the target near the top of band 255
    // At fine 63 of band 255 the ring is three fine codes slow. The first feedback edge comes nearly a
    // ring period early, so the end-band count reads 32 although the target is within reach.
    scale = 3.0 * (C0 + 255 * CB + 60 * CF);
    lead = 1'b1;
    cold_start("band 255 end, fine 60", 0, 9, cycles);
    check(.name("band 255 end, fine 60: band"), .got(band), .want(255));
    $display("ctrl bench: last first feedback edge %0.2f ring periods from N", first_periods);

    // Pull in from the early first feedback edge at the lowest pump code
    // Every decision is early until the proportional path brings the phase round, and at fine 63 of
    // band 255 each of them pushes outward.
    map_offset = 4;
    map_slope = 0;
    bus_put(3'd6, {10'd0, FINE_STEP, 4'd0, 4'd4, TRACK_GEAR, ACQUIRE_GEAR});
    cold_start("band 255 end, fine 60, pump 4", 0, 9, cycles);
    check(.name("band 255 end, fine 60, pump 4: band"), .got(band), .want(255));
    $display("ctrl bench: last first feedback edge %0.2f ring periods from N", first_periods);
    lead = 1'b0;
    map_offset = MAP_OFFSET;
    map_slope = MAP_SLOPE;
    bus_put(3'd6, {10'd0, FINE_STEP, MAP_SLOPE, MAP_OFFSET, TRACK_GEAR, ACQUIRE_GEAR});

    // Saturate the fine code at the end bands
    $display("ctrl bench: relock at band 255 with the ring 1%% fast");
    scale = scale * 1.01;
    command(0, 1'b0);
    settle(cycles);
    check(.name("band 255 saturation: fail flag"), .got(fail), .want(1));
    check(.name("band 255 saturation: band and fine"), .got({band, fine}), .want({8'd255, 6'd63}));
    $display("ctrl bench: relock at band 0 with the ring 3%% slow");
    scale = 4.5 * (C0 + 20 * CF) * 0.97;
    command(3, 1'b0);
    settle(cycles);
    check(.name("band 0 saturation: fail flag"), .got(fail), .want(1));
    check(.name("band 0 saturation: band and fine"), .got({band, fine}), .want({8'd0, 6'd0}));

    // Reach the target near the bottom of band 0
    scale = 4.5 * (C0 + 4 * CF);
    cold_start("band 0 end, fine 4", 3, 9, cycles);
    check(.name("band 0 end, fine 4: band"), .got(band), .want(0));

    // Miss the target by 1% at the end bands
    // The end-band count reads 31 or 32 here, so the loop closes and the saturation check fails it.
    scale = 3.0 * (C0 + 255 * CB + 63 * CF) * 1.01;
    failure("band 255, 1% out of reach", 0, 255, cycles);
    check(.name("band 255, 1% out of reach: fine"), .got(fine), .want(63));
    check_within("band 255, 1% out of reach: cycles to fail", cycles, 9 * 38 + 128, 9 * 38 + 160);
    scale = 4.5 * C0 * 0.99;
    failure("band 0, 1% out of reach", 3, 0, cycles);
    check(.name("band 0, 1% out of reach: fine"), .got(fine), .want(0));
    check_within("band 0, 1% out of reach: cycles to fail", cycles, 9 * 38 + 128, 9 * 38 + 160);
    scale = 1.0;

    // Pull in without overshoot
    // The deadbeat sampler follows the sigma-delta's toggling, so the fine code approaches its final
    // value from one side and the accumulator's integer part never turns.
    deadbeat = 1'b1;
    settle_turns = -1;
    cold_start("deadbeat, N = 16", 2, 8, cycles);
    check_within("deadbeat, N = 16: turns before settling", settle_turns, 0, 1);
    $display("ctrl bench: deadbeat relock to N = 16 from codes that are exactly right");
    bus_get(3'd4, code, error);
    settle_turns = -1;
    searched = 0;
    command(2, 1'b0);
    settle(cycles);
    check(.name("deadbeat relock: lock flag"), .got(lock), .want(1));
    check_within("deadbeat relock: cycles to lock", cycles, 1, RELOCK_LIMIT);
    check(.name("deadbeat relock: no band search"), .got(searched), .want(0));
    check(.name("deadbeat relock: band kept"), .got(band), .want(code[7:0]));
    check_within("deadbeat relock: fine code", fine, code[13:8] - 2, code[13:8] + 2);
    check_within("deadbeat relock: turns before settling", settle_turns, 0, 1);
    deadbeat = 1'b0;

    // Sequence checks over the whole run
    check(.name("pfd_en low in every search state"), .got(search_pfd_errors), .want(0));
    check(.name("restart high in every hold"), .got(hold_errors), .want(0));
    check(.name("lock, fail and busy never together"), .got(flag_errors), .want(0));
    check(.name("gear 2 in acquisition, 4 in settling, 10 in tracking"), .got(gear_errors), .want(0));
    $display("ctrl bench: first feedback edges %0.3f to %0.3f ring periods from N", first_least, first_most);
    check(.name("first feedback edge N - 1 to N ring periods after release"),
          .got(first_least > -1.01 && first_most < 0.01), .want(1));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "ctrl bench: failed");
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #(200_000_000);
    $fatal(1, "ctrl bench: no end after 200 us");
  end

endmodule
