// Controller bench around the behavioural loop

`timescale 1ps/1fs

module logic_tb;

  import slotune_driver_pkg::*;

  `include "ring_tables.svh"

  localparam real REF_PERIOD_PS = 4000.0;

  // Corners of the tables
  localparam int  CORNER_TT = 0;
  localparam int  CORNER_SS = 1;
  localparam int  CORNER_FF = 2;

  // GAIN's fine codes per band step, the tables' value at tt
  localparam int  GAIN_FINE_STEP = RING_FINE_STEP[CORNER_TT];
  localparam real COLD_LIMIT_NS = 3000.0;
  localparam real RELOCK_LIMIT_NS = 1000.0;
  localparam real PHASE_LIMIT_PS = 10.0;
  localparam int  PHASE_CYCLES = 20;
  localparam int  SEARCH_TRIALS = 8;
  localparam int  TRIAL_CYCLES = 32;
  localparam int  COMMAND_CYCLES = 6000;
  localparam int  RELOCK_FINE_CODES = 9;
  localparam real JUMP = -0.15;
  localparam real MODEL_LIMIT_US = 2000.0;
  localparam int  STILL_CYCLES = 1024;
  localparam int  FRACTION_SPAN = 1024;
  localparam int  LOCK_WINDOW = 64;
  localparam int  RAIL_MARGIN_CODES = 4;
  localparam int  DRIFT_CYCLES = 40000;
  localparam real SLIP_STEP = 0.02;
  localparam real SLIP_SMALL = 0.001;
  localparam real SLIP_REACH = 0.005;
  localparam real HALF_PERIOD = 0.5;
  localparam int  SYNC_CYCLES = 2;
  localparam int  SLIP_WATCH = 1000;
  localparam real SLIP_RELOCK_LIMIT_NS = 3000.0;
  localparam int  HOLD_CYCLES = 8192;
  localparam int  SEARCH_CYCLES = 38;
  localparam int  MOVED_WATCH = 2500;
  localparam real FAR_LIMIT_PS = 500.0;

  // Sequencer states, as STATUS shows them
  localparam int  STATE_IDLE = 0;
  localparam int  STATE_TRIAL_COUNT = 2;
  localparam int  STATE_RESTART = 7;
  localparam int  STATE_ACQUIRE = 8;
  localparam int  STATE_SETTLE = 9;
  localparam int  STATE_TRACK = 10;
  localparam int  STATE_FAILED = 11;

  // GAIN's reset value, less its fine codes per band step
  localparam int  GAIN_RESET = 32'h0000_15a2;

  // CTRL words
  localparam int  CTRL_ENABLE = 1;
  localparam int  CTRL_START = 8;
  localparam int  CTRL_RELOCK = 16;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        fb;
  logic        early;
  logic        loop_early;
  logic        deadbeat = 1'b0;
  logic        deadbeat_fast = 1'b0;
  logic        deadbeat_early = 1'b0;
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

  int checks = 0;
  int failures = 0;
  string case_name = "reset";

  slotune_ctrl ctrl (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .early(early),
    .bus_valid(bus_valid), .bus_write(bus_write), .bus_addr(bus_addr), .bus_wdata(bus_wdata),
    .bus_rdata(bus_rdata), .bus_error(bus_error),
    .band(band), .fine(fine), .pump(pump), .m(m), .pfd_en(pfd_en), .restart(restart),
    .lock(lock), .fail(fail), .busy(busy)
  );

  slotune_master master (
    .ref_clk(ref_clk), .rst_n(rst_n), .scenario(3'd0), .ratio(2'd0), .preset(18'd0),
    .bus_rdata(bus_rdata), .bus_error(bus_error),
    .bus_valid(bus_valid), .bus_write(bus_write), .bus_addr(bus_addr), .bus_wdata(bus_wdata),
    .error(error), .done(done), .marker(marker)
  );

  logic_loop loop (
    .ref_clk(ref_clk), .band(band), .fine(fine), .pump(pump), .m(m),
    .pfd_en(pfd_en), .restart(restart), .fb(fb), .early(loop_early)
  );

  always #(REF_PERIOD_PS / 2.0) ref_clk = ~ref_clk;

  // Stop a bench that has lost its way
  initial begin
    #(MODEL_LIMIT_US * 1.0e6);
    $fatal(1, "logic bench: %0.0f us of model time passed in case %s", MODEL_LIMIT_US, case_name);
  end

  // Monitors, cleared at the start of every case
  real ref_rise_ps = 0.0;
  real command_ps = 0.0;
  real lock_ps = -1.0;
  real first_lock_ps = -1.0;
  real fail_ps = -1.0;
  real unlock_ps = -1.0;
  int  accesses = 0;
  int  bus_errors = 0;
  int  restart_off_edge = 0;
  int  trials = 0;
  int  trial_bad_length = 0;
  int  pfd_in_window = 0;
  int  window_length = 0;
  logic window_open = 1'b0;
  logic window_pfd = 1'b0;
  real phase_ps [PHASE_CYCLES];
  int  phase_count = 0;
  logic relock_watch = 1'b0;
  logic recalled = 1'b0;
  int  recall_band = -1;
  int  recall_hold = 0;
  int  ctrl_writes = 0;
  int  store_writes = 0;
  int  store_write_data = -1;
  int  settle_turns = -1;
  logic acquiring = 1'b0;
  int  states_seen [$];
  int  stores [4];
  int  command_stores = 0;
  int  lock_rises = 0;
  logic lock_watch = 1'b0;
  logic lock_before = 1'b0;
  int  fb_total = 0;
  int  ref_total = 0;
  int  slip_base = 0;
  int  slips_seen = 0;
  int  slips_with_lock = 0;
  int  far_with_lock = 0;
  real worst_with_lock_ps = 0.0;

  task automatic clear_monitors();
    command_ps = $realtime;
    lock_ps = -1.0;
    first_lock_ps = -1.0;
    fail_ps = -1.0;
    unlock_ps = -1.0;
    accesses = 0;
    bus_errors = 0;
    restart_off_edge = 0;
    trials = 0;
    trial_bad_length = 0;
    pfd_in_window = 0;
    window_open = 1'b0;
    phase_count = 0;
    relock_watch = 1'b0;
    recalled = 1'b0;
    recall_band = -1;
    recall_hold = 0;
    ctrl_writes = 0;
    store_writes = 0;
    store_write_data = -1;
    settle_turns = -1;
    states_seen.delete();
    states_seen.push_back(int'(ctrl.sequencer.state));
    for (int i = 0; i < 4; i++)
      stores[i] = 0;
    command_stores = 0;
    lock_rises = 0;
    lock_watch = 1'b0;
    slips_seen = 0;
    slips_with_lock = 0;
    far_with_lock = 0;
    worst_with_lock_ps = 0.0;
  endtask

  // Record every state that the sequencer passes through, and every store
  always @(posedge ref_clk) begin
    if (int'(ctrl.sequencer.state) != states_seen[$])
      states_seen.push_back(int'(ctrl.sequencer.state));
    if (ctrl.store)
      stores[ctrl.store_ratio]++;
    if (ctrl.store && bus_valid && bus_write && bus_addr == 3'd0 && (bus_wdata[3] || bus_wdata[4]))
      command_stores++;
  end

  always @(posedge lock)
    lock_rises++;

  // List the states seen from an entry on
  function automatic string states_from(input int first);
    string text = "";
    for (int i = first; i < states_seen.size(); i++)
      text = {text, i == first ? "" : " ", $sformatf("%0d", states_seen[i])};
    return text;
  endfunction

  // Check that the states from an entry on close the loop once from a recall
  // The list must run RESTART, then ACQUIRE and SETTLE in any order, and end in TRACK.
  function automatic bit recall_sequence(input int first);
    int last = states_seen.size() - 1;
    if (last < first + 2 || states_seen[first] != STATE_RESTART || states_seen[last] != STATE_TRACK)
      return 1'b0;
    for (int i = first + 1; i < last; i++)
      if (states_seen[i] != STATE_ACQUIRE && states_seen[i] != STATE_SETTLE)
        return 1'b0;
    return 1'b1;
  endfunction

  // Tell, half a cycle ahead, that the lock window closes on the next edge and the codes are stored on the one after
  function automatic bit store_coming();
    return int'(ctrl.sequencer.state) == STATE_SETTLE && ctrl.window_sample &&
           int'(ctrl.lock_window.length) == LOCK_WINDOW - 1 && ctrl.lock_window.fits && ctrl.lock_window.centred &&
           !ctrl.sequencer.strayed;
  endfunction

  // Record the turns behind each move to the settling gear
  always @(posedge ref_clk) begin
    if (int'(ctrl.sequencer.state) == STATE_ACQUIRE)
      acquiring = 1'b1;
    if (int'(ctrl.sequencer.state) == STATE_SETTLE && acquiring) begin
      acquiring = 1'b0;
      settle_turns = int'(ctrl.sequencer.reversals);
    end
  end

  // Watch the bus and the count windows on every reference edge
  always @(posedge ref_clk) begin
    ref_rise_ps = $realtime;
    if (bus_valid)
      accesses++;
    if (bus_valid && bus_write && bus_addr == 3'd0 && (bus_wdata[3] || bus_wdata[4]))
      command_ps = $realtime;
    if (bus_valid && bus_write && bus_addr == 3'd0)
      ctrl_writes++;

    // Catch a write to CODE1 on the edge that stores the codes at lock
    if (bus_valid && bus_write && bus_addr == 3'd3 && ctrl.store) begin
      store_writes++;
      store_write_data = int'(bus_wdata);
    end

    // Follow a relock from its write to the closing of the loop
    if (relock_watch && restart && !recalled) begin
      recalled = 1'b1;
      recall_band = int'(band);
    end
    if (relock_watch && recalled && !pfd_en)
      recall_hold++;
    if (relock_watch && recalled && pfd_en)
      relock_watch = 1'b0;
    if (bus_valid && bus_write && bus_addr == 3'd0 && bus_wdata[4] && !bus_wdata[3])
      relock_watch = 1'b1;
    if (bus_error)
      bus_errors++;
    if (!restart) begin
      if (!window_open) begin
        window_open = 1'b1;
        window_length = 0;
        window_pfd = pfd_en;
      end
      window_length++;
      if (pfd_en != window_pfd)
        pfd_in_window++;
    end else if (window_open) begin
      window_open = 1'b0;
      if (!window_pfd) begin
        trials++;
        if (window_length != TRIAL_CYCLES)
          trial_bad_length++;
      end
    end
  end

  // Restart must fall on a rising reference edge
  always @(negedge restart)
    if ($realtime != ref_rise_ps)
      restart_off_edge++;

  always @(posedge lock) begin
    lock_ps = $realtime;
    if (first_lock_ps < 0.0)
      first_lock_ps = $realtime;
  end

  always @(negedge lock)
    unlock_ps = $realtime;

  always @(posedge fail)
    fail_ps = $realtime;

  // Record the phase error of every feedback edge
  always @(posedge fb) begin
    real error_ps;
    error_ps = $realtime - ref_rise_ps;
    if (error_ps > REF_PERIOD_PS / 2.0)
      error_ps -= REF_PERIOD_PS;
    phase_ps[phase_count % PHASE_CYCLES] = error_ps;
    phase_count++;
    fb_total++;
    if (lock_watch && lock && (error_ps > FAR_LIMIT_PS || error_ps < -FAR_LIMIT_PS)) begin
      far_with_lock++;
      if (error_ps > worst_with_lock_ps || -error_ps > worst_with_lock_ps)
        worst_with_lock_ps = error_ps < 0.0 ? -error_ps : error_ps;
    end
  end

  // Count slips in the middle of each reference period
  // A slip changes the feedback edges less the reference edges. In the middle of the period that difference
  // is settled whenever each feedback edge lies within half a period of its reference edge.
  always @(negedge ref_clk) begin
    int difference;
    ref_total++;
    difference = fb_total - ref_total;
    if (lock_watch && difference != slip_base) begin
      slips_seen++;
      if (lock || lock_before)
        slips_with_lock++;
    end
    slip_base = difference;
    lock_before = lock;
  end

  // Average the magnitude of the phase error over the last 20 feedback edges
  // A signed mean would pass a loop that rings by equal amounts either side.
  function automatic real phase_magnitude();
    real sum = 0.0;
    for (int i = 0; i < PHASE_CYCLES; i++)
      sum += phase_ps[i] < 0.0 ? -phase_ps[i] : phase_ps[i];
    return sum / PHASE_CYCLES;
  endfunction

  // Report one check
  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok)
      failures++;
    $display("%s  %s: %s  (%s)", ok ? "pass" : "FAIL", case_name, name, detail);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge ref_clk);
  endtask

  // Wait for the driver to empty its queue
  task automatic settle_driver(input int limit);
    int waited = 0;
    @(negedge ref_clk);
    while (slotune_dpi_done() == 0 && waited < limit) begin
      @(negedge ref_clk);
      waited++;
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    $display("case %s: started at %0.3f us", name, $realtime / 1.0e6);
    rst_n = 1'b0;
    loop.corner = CORNER_TT;
    loop.vp_delta = 0.0;
    loop.shift = 0.0;
    loop.reach = 1.0;
    loop.band_scale = 1.0;
    cycles(4);
    rst_n = 1'b1;
    cycles(2);
    settle_driver(16);
    slotune_dpi_clear();
    clear_monitors();
  endtask

  // Program GAIN for the ring tables, keeping the reset pump map unless given
  task automatic set_gain(input int offset, input int slope);
    int gain;
    void'(slotune_dpi_read(32'd6));
    settle_driver(16);
    gain = slotune_dpi_last_read();
    gain[21:16] = 6'(GAIN_FINE_STEP);
    if (offset >= 0)
      gain[11:8] = 4'(offset);
    if (slope >= 0)
      gain[15:12] = 4'(slope);
    void'(slotune_dpi_write(32'd6, gain));
    settle_driver(16);
  endtask

  function automatic real ring_at(input int code_band, input int code_fine);
    return loop.ring_at(loop.corner, code_band, code_fine, loop.band_scale);
  endfunction

  // Choose the sampler
  // With deadbeat set, the decision is the sign of the ring's frequency error at the latched codes, which
  // is what a proportional path that nulls the phase error within every feedback period leaves. It is
  // retimed on the falling edge as the sampler's decision is.
  always @(posedge ref_clk) begin
    int  n;
    real ring_hz;
    real target_hz;
    n = 12 + 2 * int'(m);
    ring_hz = ring_at(int'(band), int'(loop.fine_latched)) * (1.0 + loop.shift);
    target_hz = n * 1.0e12 / REF_PERIOD_PS;
    deadbeat_fast = ring_hz > target_hz;
  end

  always @(negedge ref_clk)
    deadbeat_early <= deadbeat_fast;

  assign early = deadbeat ? deadbeat_early : loop_early;

  function automatic string corner_name(input int c);
    if (c == CORNER_TT)
      return "tt";
    return c == CORNER_SS ? "ss" : "ff";
  endfunction

  function automatic string factor_name(input int k);
    if (k == 2)
      return "0806";
    return k == 0 ? "097" : "095";
  endfunction

  function automatic string microseconds(input real ps);
    return $sformatf("%0.3f us", ps / 1.0e6);
  endfunction

  // Check the stored codes against the loop's present codes
  task automatic check_codes(input int n);
    int code;
    int stored_fine;
    void'(slotune_dpi_read(2 + (n - 12) / 2));
    settle_driver(16);
    code = slotune_dpi_last_read();
    stored_fine = int'(code[13:8]);
    check($sformatf("CODE%0d stored and valid", (n - 12) / 2), code[18] == 1'b1, $sformatf("0x%05x", code));
    check($sformatf("CODE%0d band and pump are the loop's", (n - 12) / 2), code[7:0] == band && code[17:14] == pump,
          $sformatf("band %0d pump %0d stored, %0d and %0d in the loop", code[7:0], code[17:14], band, pump));
    check($sformatf("CODE%0d fine code within 2 of the loop's", (n - 12) / 2),
          stored_fine - int'(fine) <= 2 && int'(fine) - stored_fine <= 2,
          $sformatf("%0d stored, %0d in the loop", stored_fine, fine));
  endtask

  // Cold start and judge the lock
  task automatic cold_start(input int n, input int expected_trials, input int expected_band);
    real target_hz;
    real average;
    int  held = 1;
    void'(slotune_dpi_cold_start(n));
    settle_driver(COMMAND_CYCLES);
    target_hz = n * 1.0e12 / REF_PERIOD_PS;
    check("driver returns no error", slotune_dpi_error() == SLOTUNE_OK, $sformatf("error %0d", slotune_dpi_error()));
    check("lock flag within 3 us of the start", lock_ps > command_ps && lock_ps - command_ps <= COLD_LIMIT_NS * 1000.0,
          lock_ps < 0.0 ? "no lock" : microseconds(lock_ps - command_ps));
    check("no failure flag", fail == 1'b0 && fail_ps < 0.0, $sformatf("fail %0d", fail));
    check("divider ratio", m == 2'((n - 12) / 2), $sformatf("m is %0d", m));
    check($sformatf("%0d count windows of 32 cycles with pfd_en low", expected_trials),
          trials == expected_trials && trial_bad_length == 0 && pfd_in_window == 0,
          $sformatf("%0d windows, %0d of the wrong length, %0d with pfd_en moving", trials, trial_bad_length, pfd_in_window));
    if (expected_band >= 0)
      check($sformatf("locked at band %0d", expected_band), band == 8'(expected_band), $sformatf("band %0d fine %0d", band, fine));
    check_codes(n);

    // Hold lock and settle the phase
    for (int i = 0; i < 200; i++) begin
      @(negedge ref_clk);
      if (!lock)
        held = 0;
    end
    average = phase_magnitude();
    check("lock held for 200 cycles", held == 1, $sformatf("lock %0d", lock));
    check("mean phase error magnitude within 10 ps", average < PHASE_LIMIT_PS,
          $sformatf("%0.2f ps over %0d cycles, ring %0.4f GHz for %0.4f GHz", average, PHASE_CYCLES,
                    loop.ring_hz() / 1.0e9, target_hz / 1.0e9));
    check("restart released only on reference edges", restart_off_edge == 0, $sformatf("%0d off an edge", restart_off_edge));
  endtask

  // Cold start at a target that no band reaches
  task automatic expect_failure(input int n);
    void'(slotune_dpi_cold_start(n));
    settle_driver(COMMAND_CYCLES);
    check("failure flag", fail == 1'b1, $sformatf("fail %0d", fail));
    check("driver returns the calibration error", slotune_dpi_error() == SLOTUNE_ERR_CALIBRATION,
          $sformatf("error %0d", slotune_dpi_error()));
    check("failure within 3 us of the start", fail_ps > command_ps && fail_ps - command_ps <= COLD_LIMIT_NS * 1000.0,
          fail_ps < 0.0 ? "no failure" : microseconds(fail_ps - command_ps));
    check("no lock flag", lock_ps < 0.0 && !lock, $sformatf("lock %0d", lock));
    check("pump off and dividers held after the failure", !pfd_en && restart, $sformatf("pfd_en %0d restart %0d", pfd_en, restart));
    check("9 count windows of 32 cycles with pfd_en low", trials == SEARCH_TRIALS + 1 && trial_bad_length == 0 && pfd_in_window == 0,
          $sformatf("%0d windows, %0d of the wrong length", trials, trial_bad_length));
  endtask

  // Access a register and wait for the driver
  task automatic read_now(input int address, output int value);
    void'(slotune_dpi_read(address));
    settle_driver(16);
    value = slotune_dpi_last_read();
  endtask

  task automatic write_now(input int address, input int value);
    void'(slotune_dpi_write(address, value));
    settle_driver(16);
  endtask

  // Count the cycles in which the fine code differs from its first value
  task automatic watch_fine(input int count, output int moves);
    logic [5:0] first;
    @(negedge ref_clk);
    first = fine;
    moves = 0;
    repeat (count) begin
      @(negedge ref_clk);
      if (fine != first)
        moves++;
    end
  endtask

  // Find the fractional fine code at which a band reaches a frequency, linear in period between codes
  // The search is a while loop, so that Verilator does not unroll it.
  function automatic real fine_at(input int code_band, input real hz);
    real period;
    real fast;
    real slow;
    int  code;
    period = 1.0 / hz;
    if (period < 1.0 / ring_at(code_band, 0))
      return -1.0;
    if (period > 1.0 / ring_at(code_band, 63))
      return 64.0;
    code = 0;
    while (code < 62 && period > 1.0 / ring_at(code_band, code + 1))
      code++;
    fast = 1.0 / ring_at(code_band, code);
    slow = 1.0 / ring_at(code_band, code + 1);
    return code + (period - fast) / (slow - fast);
  endfunction

  // Measure the ring's band step in fine codes, up from fine 60 of the fine band
  function automatic real band_step_codes();
    return 60.0 - fine_at(RING_FINE_BAND[loop.corner] + 1, ring_at(RING_FINE_BAND[loop.corner], 60));
  endfunction

  task automatic mean_fine(input int count, output real mean);
    real sum = 0.0;
    repeat (count) begin
      @(negedge ref_clk);
      sum += fine;
    end
    mean = sum / count;
  endtask

  // Lose lock at the fine rail after a drift, reacquire one band up and store again
  // With a scale other than 1, the ring's band step is that multiple of GAIN's fine codes per band step, and
  // the fine code stored must be the one at which the ring reaches the target.
  task automatic relearn(input real scale);
    int  stored;
    int  stored_band;
    int  stored_fine;
    int  code;
    bit  lost;
    real lost_ps;
    real step;
    real wanted;
    set_gain(-1, -1);
    if (scale != 1.0) begin

      // Scale the band offsets until the step from fine 60 is the wanted one, since it is not linear in the scale
      step = band_step_codes();
      for (int i = 0; i < 4; i++) begin
        loop.band_scale = loop.band_scale * scale * GAIN_FINE_STEP / step;
        step = band_step_codes();
      end
      check($sformatf("ring's band step %0.1f times GAIN's %0d codes", scale, GAIN_FINE_STEP),
            step - scale * GAIN_FINE_STEP <= 0.5 && scale * GAIN_FINE_STEP - step <= 0.5,
            $sformatf("%0.2f codes from fine 60 of band %0d", step, RING_FINE_BAND[loop.corner]));
    end
    void'(slotune_dpi_cold_start(16));
    settle_driver(COMMAND_CYCLES);
    read_now(4, stored);
    check("lock at N = 16", slotune_dpi_error() == SLOTUNE_OK && lock, $sformatf("error %0d", slotune_dpi_error()));
    stored_band = int'(stored[7:0]);
    stored_fine = int'(stored[13:8]);

    // Speed the ring up until fine 63 falls 4 codes short
    loop.shift = ring_at(stored_band, stored_fine) * ring_at(stored_band, 63 - RAIL_MARGIN_CODES)
                 / (ring_at(stored_band, 63) * ring_at(stored_band, 63)) - 1.0;
    $display("case %s: ring moved by %0.3f%% from band %0d fine %0d", case_name, loop.shift * 100.0, stored_band, stored_fine);
    clear_monitors();
    lost = 1'b0;
    for (int i = 0; i < DRIFT_CYCLES && !lost; i++) begin
      @(negedge ref_clk);
      lost = !lock;
    end
    lost_ps = $realtime;
    check("lock lost after the drift", lost,
          lost ? $sformatf("after %s, band %0d fine %0d", microseconds(lost_ps - command_ps), band, fine) : "lock held");
    for (int i = 0; i < COMMAND_CYCLES && !lock; i++)
      @(negedge ref_clk);
    check("lock again within 3 us with no command", lock && $realtime - lost_ps <= COLD_LIMIT_NS * 1000.0 && ctrl_writes == 0 && !fail,
          lock ? microseconds($realtime - lost_ps) : "no lock");
    cycles(16);
    read_now(4, code);
    check("CODE2 rewritten one band up", code != stored && int'(code[7:0]) == stored_band + 1,
          $sformatf("0x%05x, 0x%05x before", code, stored));
    if (scale != 1.0) begin
      wanted = fine_at(stored_band + 1, 16 * 1.0e12 / REF_PERIOD_PS / (1.0 + loop.shift));
      check("CODE2 fine code within 2 of the ring's code for the target", code[13:8] - wanted <= 2.0 && wanted - code[13:8] <= 2.0,
            $sformatf("%0d stored, %0.2f from the tables", code[13:8], wanted));
    end
    check_codes(16);
  endtask

  // Step the ring while tracking at N = 16, and follow the loss of lock and the relock
  // vp's reach is cut after lock so that the loop slips. Lock must fall once a feedback edge has drifted
  // half a period at the rate that the reach leaves, plus the mid-period count's two cycles and one more to
  // the bench's sampling edge.
  task automatic slip_and_relock(input real step);
    int  band_before;
    int  waited;
    int  limit;
    int  held;
    int  others;
    real lost_ps;
    real magnitude;
    set_gain(-1, -1);
    void'(slotune_dpi_cold_start(16));
    settle_driver(COMMAND_CYCLES);
    check("lock at N = 16", slotune_dpi_error() == SLOTUNE_OK && lock, $sformatf("error %0d", slotune_dpi_error()));
    cycles(100);
    band_before = int'(band);

    // Step the ring and wait for lock to fall
    loop.reach = SLIP_REACH;
    clear_monitors();
    loop.shift = step;
    waited = 0;
    while (lock && waited < SLIP_WATCH) begin
      @(negedge ref_clk);
      waited++;
    end
    lost_ps = $realtime;
    limit = int'($ceil(HALF_PERIOD / ((step < 0.0 ? -step : step) - SLIP_REACH))) + SYNC_CYCLES + 1;
    check($sformatf("lock falls within %0d cycles of the step", limit), !lock && waited <= limit,
          lock ? "lock held" : $sformatf("%0d cycles, band %0d fine %0d", waited, band, fine));

    // Wait for lock again and hold it
    while (!lock && $realtime - lost_ps < COMMAND_CYCLES * REF_PERIOD_PS)
      @(negedge ref_clk);
    check("lock again within 3 us with no command and fail low",
          lock && $realtime - lost_ps <= SLIP_RELOCK_LIMIT_NS * 1000.0 && ctrl_writes == 0 && !fail,
          lock ? $sformatf("%s, %0d cycles", microseconds($realtime - lost_ps), int'(($realtime - lost_ps) / REF_PERIOD_PS))
               : "no lock");
    others = 0;
    foreach (states_seen[i])
      if (states_seen[i] < STATE_RESTART || states_seen[i] > STATE_TRACK)
        others++;
    check(step > 0.0 ? "band steered up with no search" : "band steered down with no search",
          (step > 0.0 ? int'(band) > band_before : int'(band) < band_before) && others == 0,
          $sformatf("band %0d, %0d before, states %s", band, band_before, states_from(0)));
    held = 0;
    for (int i = 0; i < HOLD_CYCLES; i++) begin
      @(negedge ref_clk);
      if (lock && !fail)
        held++;
    end
    check($sformatf("lock risen once and held for %0d cycles with fail low", HOLD_CYCLES), held == HOLD_CYCLES && lock_rises == 1,
          $sformatf("%0d cycles, lock rose %0d times", held, lock_rises));
    magnitude = phase_magnitude();
    check("mean phase error magnitude within 10 ps", magnitude < PHASE_LIMIT_PS, $sformatf("%0.2f ps", magnitude));
    check_codes(16);
  endtask

  // Relock from stored codes after the ring has moved
  // Cold starts at N = 16 and 14 store the codes, and on the relock write to N = 16 the ring's frequency at
  // every code is scaled, as a supply or temperature change would move it. Lock must never be high in a cycle in
  // which the loop slips or a feedback edge lies more than 500 ps from its reference edge, and the relock
  // must end in lock on the loop's own codes or in the calibration error.
  task automatic relock_moved(input int corner, input real factor);
    int  code;
    int  result;
    real magnitude;
    loop.corner = corner;
    set_gain(-1, -1);
    void'(slotune_dpi_cold_start(16));
    settle_driver(COMMAND_CYCLES);
    check("lock at N = 16", slotune_dpi_error() == SLOTUNE_OK && lock, $sformatf("error %0d", slotune_dpi_error()));
    void'(slotune_dpi_cold_start(14));
    settle_driver(COMMAND_CYCLES);
    check("lock at N = 14", slotune_dpi_error() == SLOTUNE_OK && lock, $sformatf("error %0d", slotune_dpi_error()));
    read_now(4, code);
    $display("case %s: CODE2 band %0d fine %0d, ring scaled by %0.3f at the relock", case_name, code[7:0], code[13:8], factor);

    // Move the ring on the relock write, and watch every cycle from the release
    // lock falls on the write, and the dividers are held for one cycle before the release.
    clear_monitors();
    void'(slotune_dpi_relock(16));
    for (int i = 0; i < COMMAND_CYCLES && !(bus_valid && bus_write && bus_addr == 3'd0 && bus_wdata[4]); i++)
      @(posedge ref_clk);
    check("relock written", bus_valid && bus_write && bus_addr == 3'd0 && bus_wdata[4],
          $sformatf("error %0d", slotune_dpi_error()));
    loop.shift = factor - 1.0;
    for (int i = 0; i < COMMAND_CYCLES && !pfd_en; i++)
      @(posedge ref_clk);
    lock_watch = 1'b1;
    cycles(MOVED_WATCH);
    lock_watch = 1'b0;
    settle_driver(COMMAND_CYCLES);
    result = slotune_dpi_error();
    check("no cycle with lock high while the loop slips", slips_with_lock == 0,
          $sformatf("%0d slips with lock high, %0d slips in all, lock rose %0d times, first %s after the relock",
                    slips_with_lock, slips_seen, lock_rises,
                    first_lock_ps < 0.0 ? "never" : microseconds(first_lock_ps - command_ps)));
    check("no feedback edge over 500 ps from its reference edge with lock high", far_with_lock == 0,
          $sformatf("%0d such edges, the worst %0.0f ps", far_with_lock, worst_with_lock_ps));
    magnitude = phase_magnitude();
    check("relock ends in lock within 10 ps with no error, or in the calibration error",
          (result == SLOTUNE_OK && lock && !fail && magnitude < PHASE_LIMIT_PS) ||
          (result == SLOTUNE_ERR_CALIBRATION && fail && !lock),
          $sformatf("error %0d, lock %0d, fail %0d, band %0d fine %0d, mean phase error magnitude %0.2f ps",
                    result, lock, fail, band, fine, magnitude));
    if (result == SLOTUNE_OK)
      check_codes(16);
  endtask

  // Relock through the driver and judge it
  task automatic relock_to(input int n, input int stored_band);
    clear_monitors();
    void'(slotune_dpi_relock(n));
    settle_driver(COMMAND_CYCLES);
    check($sformatf("relock to N = %0d: driver returns no error", n), slotune_dpi_error() == SLOTUNE_OK,
          $sformatf("error %0d", slotune_dpi_error()));
    check($sformatf("relock to N = %0d: stored band recalled", n), recall_band == stored_band,
          $sformatf("band %0d, %0d stored", recall_band, stored_band));
    check($sformatf("relock to N = %0d: pump held off one cycle, no search", n), recall_hold == 1 && trials == 0,
          $sformatf("pfd_en low for %0d cycles, %0d count windows", recall_hold, trials));
    check($sformatf("relock to N = %0d: lock within 3 us, divider ratio", n),
          lock_ps > command_ps && lock_ps - command_ps <= COLD_LIMIT_NS * 1000.0 && m == 2'((n - 12) / 2),
          $sformatf("%s, m %0d", lock_ps < 0.0 ? "no lock" : microseconds(lock_ps - command_ps), m));
    check_codes(n);
  endtask

  initial begin
    $display("logic bench: started, GAIN's fine step %0d codes, ring tables of band %0d at tt", GAIN_FINE_STEP,
             RING_FINE_BAND[CORNER_TT]);
    cycles(8);

    // Cold start at every ratio
    for (int k = 0; k < 4; k++) begin
      begin_case($sformatf("cold_n%0d", 12 + 2 * k));
      set_gain(-1, -1);
      clear_monitors();
      cold_start(12 + 2 * k, SEARCH_TRIALS, -1);
    end

    // Cold start with the pump map at its lowest code
    begin_case("lowest_gain");
    set_gain(0, 0);
    clear_monitors();
    cold_start(12, SEARCH_TRIALS, -1);
    check("pump code 4", pump == 4'd4, $sformatf("pump %0d", pump));

    // Relock from stored codes after the ring has moved
    begin
      int   stored;
      bit   settled;
      real  moved;
      real  last_bad_ps;
      int   stored_band;
      int   stored_fine;
      int   relock_trials;
      begin_case("relock");
      set_gain(-1, -1);
      void'(slotune_dpi_cold_start(16));
      settle_driver(COMMAND_CYCLES);
      check("lock at N = 16", slotune_dpi_error() == SLOTUNE_OK && lock, $sformatf("error %0d", slotune_dpi_error()));
      void'(slotune_dpi_read(4));
      settle_driver(16);
      stored = slotune_dpi_last_read();
      void'(slotune_dpi_cold_start(14));
      settle_driver(COMMAND_CYCLES);
      check("lock at N = 14", slotune_dpi_error() == SLOTUNE_OK && lock, $sformatf("error %0d", slotune_dpi_error()));
      void'(slotune_dpi_read(4));
      settle_driver(16);
      check("CODE2 kept through the cold start at N = 14", slotune_dpi_last_read() == stored,
            $sformatf("0x%05x, 0x%05x before", slotune_dpi_last_read(), stored));

      // Move the ring by 9 fine codes, slower
      stored_band = int'(stored[7:0]);
      stored_fine = int'(stored[13:8]);
      moved = ring_at(stored_band, stored_fine + RELOCK_FINE_CODES) / ring_at(stored_band, stored_fine) - 1.0;
      loop.shift = moved;
      $display("case relock: ring moved by %0.3f%%", moved * 100.0);
      clear_monitors();
      void'(slotune_dpi_relock(16));
      last_bad_ps = $realtime;
      for (int i = 0; i < 750; i++) begin
        @(negedge ref_clk);
        if (phase_count >= PHASE_CYCLES && phase_magnitude() >= PHASE_LIMIT_PS)
          last_bad_ps = $realtime;
      end
      settle_driver(COMMAND_CYCLES);
      relock_trials = trials;
      check("driver returns no error", slotune_dpi_error() == SLOTUNE_OK, $sformatf("error %0d", slotune_dpi_error()));
      check("relock starts from the stored band", recall_band == stored_band,
            $sformatf("band %0d, %0d stored", recall_band, stored_band));
      check("pump held off for one cycle after the recall", recall_hold == 1,
            $sformatf("pfd_en low for %0d cycles", recall_hold));
      check("no band search", relock_trials == 0, $sformatf("%0d count windows", relock_trials));
      check("lock flag within 3 us of the relock", lock_ps > command_ps && lock_ps - command_ps <= COLD_LIMIT_NS * 1000.0,
            lock_ps < 0.0 ? "no lock" : microseconds(lock_ps - command_ps));
      settled = last_bad_ps - command_ps <= RELOCK_LIMIT_NS * 1000.0;
      check("mean phase error magnitude under 10 ps within 1 us", settled,
            $sformatf("20-cycle mean magnitude last at or over 10 ps %s after the relock", microseconds(last_bad_ps - command_ps)));
      check("restart released only on reference edges", restart_off_edge == 0, $sformatf("%0d off an edge", restart_off_edge));
    end

    // Reach the target only at band 0
    begin_case("end_band_0");
    set_gain(-1, -1);
    loop.shift = 4.5e9 / ring_at(0, 12) - 1.0;
    cold_start(18, SEARCH_TRIALS + 1, 0);

    // Reach the target only at band 255
    begin_case("end_band_255");
    set_gain(-1, -1);
    loop.shift = 3.0e9 / ring_at(255, 60) - 1.0;
    cold_start(12, SEARCH_TRIALS + 1, 255);

    // Miss the target with every band
    begin_case("unreachable");
    set_gain(-1, -1);
    loop.shift = 4.5e9 / ring_at(0, 0) * 0.9 - 1.0;
    expect_failure(18);

    // Miss the target just beyond the fine range of band 255
    begin_case("unreachable_255");
    set_gain(-1, -1);
    loop.shift = 3.0e9 / ring_at(255, 63) * 1.01 - 1.0;
    expect_failure(12);

    // Lose lock when the ring jumps
    begin
      bit lost;
      lost = 1'b0;
      begin_case("loss_of_lock");
      set_gain(-1, -1);
      void'(slotune_dpi_cold_start(16));
      settle_driver(COMMAND_CYCLES);
      check("lock before the jump", lock && slotune_dpi_error() == SLOTUNE_OK, $sformatf("lock %0d", lock));
      cycles(100);
      unlock_ps = -1.0;
      command_ps = $realtime;
      loop.shift = JUMP;
      for (int i = 0; i < 128 && !lost; i++) begin
        @(negedge ref_clk);
        lost = !lock;
      end
      check("lock falls within 128 cycles of a 15% jump", lost,
            unlock_ps < 0.0 ? "lock held" : microseconds(unlock_ps - command_ps));
      void'(slotune_dpi_read(1));
      settle_driver(16);
      check("STATUS shows lock low", slotune_dpi_last_read() % 2 == 0, $sformatf("STATUS 0x%03x", slotune_dpi_last_read()));
    end

    // Misuse the bus
    begin
      int accesses_before;
      int result;
      begin_case("bus_misuse");
      accesses_before = accesses;
      result = slotune_dpi_read(7);
      check("unknown register refused", result == SLOTUNE_ERR_REGISTER && slotune_dpi_error() == SLOTUNE_ERR_REGISTER,
            $sformatf("error %0d", result));
      slotune_dpi_clear();
      result = slotune_dpi_write(1, 1);
      check("write to STATUS refused", result == SLOTUNE_ERR_REGISTER, $sformatf("error %0d", result));
      slotune_dpi_clear();
      result = slotune_dpi_cold_start(15);
      check("unknown ratio refused", result == SLOTUNE_ERR_RATIO, $sformatf("error %0d", result));
      slotune_dpi_clear();
      result = slotune_dpi_relock(20);
      check("unknown relock ratio refused", result == SLOTUNE_ERR_RATIO, $sformatf("error %0d", result));
      slotune_dpi_clear();
      cycles(8);
      check("refusals make no bus access", accesses == accesses_before, $sformatf("%0d accesses", accesses - accesses_before));

      void'(slotune_dpi_read_raw(7));
      settle_driver(16);
      check("read of register 7 gives the bus error code", slotune_dpi_error() == SLOTUNE_ERR_BUS && bus_errors == 1,
            $sformatf("error %0d, %0d bus_error pulses", slotune_dpi_error(), bus_errors));
      slotune_dpi_clear();
      void'(slotune_dpi_read(1));
      settle_driver(16);
      check("STATUS[8] records the bus error", slotune_dpi_last_read() >> 8 == 1, $sformatf("STATUS 0x%03x", slotune_dpi_last_read()));
      void'(slotune_dpi_read(1));
      settle_driver(16);
      check("reading STATUS clears STATUS[8]", slotune_dpi_last_read() >> 8 == 0, $sformatf("STATUS 0x%03x", slotune_dpi_last_read()));
      void'(slotune_dpi_write_raw(1, 0));
      settle_driver(16);
      check("write to STATUS gives the bus error code", slotune_dpi_error() == SLOTUNE_ERR_BUS && bus_errors == 2,
            $sformatf("error %0d, %0d bus_error pulses", slotune_dpi_error(), bus_errors));
      slotune_dpi_clear();
      void'(slotune_dpi_read(0));
      settle_driver(16);
      check("CTRL reads back after the misuse", slotune_dpi_error() == SLOTUNE_OK && slotune_dpi_last_address() == 0,
            $sformatf("error %0d", slotune_dpi_error()));
    end

    // Refuse a relock to codes that are not valid, and keep the loop running
    begin
      int status;
      int control;
      logic [20:0] snapshot;
      int changes;
      int fine_off;
      int fine_before;
      int result;
      begin_case("relock_refused");
      set_gain(-1, -1);
      void'(slotune_dpi_cold_start(16));
      settle_driver(COMMAND_CYCLES);
      check("lock at N = 16", slotune_dpi_error() == SLOTUNE_OK && lock, $sformatf("error %0d", slotune_dpi_error()));
      cycles(64);

      // Relock through the driver to the empty CODE0
      clear_monitors();
      void'(slotune_dpi_relock(12));
      settle_driver(64);
      result = slotune_dpi_error();
      check("driver returns the codes error", result == SLOTUNE_ERR_CODES, $sformatf("error %0d", result));
      check("driver reads CODE0 and writes no CTRL", accesses == 1 && ctrl_writes == 0 && slotune_dpi_last_address() == 2,
            $sformatf("%0d accesses, %0d CTRL writes", accesses, ctrl_writes));
      slotune_dpi_clear();

      // Write the relock directly
      read_now(0, control);
      @(negedge ref_clk);
      snapshot = {ctrl.sequencer.state, band, pump, m, pfd_en, restart, lock};
      fine_before = int'(fine);
      clear_monitors();
      void'(slotune_dpi_write(0, CTRL_ENABLE | CTRL_RELOCK));
      changes = 0;
      fine_off = 0;
      repeat (256) begin
        @(negedge ref_clk);
        if ({ctrl.sequencer.state, band, pump, m, pfd_en, restart, lock} != snapshot)
          changes++;
        if (int'(fine) > fine_before + 1 || int'(fine) < fine_before - 1)
          fine_off++;
      end
      check("fail rises within 3 cycles of the write", fail && fail_ps > command_ps && fail_ps - command_ps <= 3 * REF_PERIOD_PS,
            fail_ps < 0.0 ? "no fail" : $sformatf("%0.0f ps", fail_ps - command_ps));
      check("state, band, pump, m, pfd_en, restart and lock kept for 256 cycles", changes == 0,
            $sformatf("%0d cycles changed", changes));
      check("fine code within 1 of its value for 256 cycles", fine_off == 0, $sformatf("%0d cycles off", fine_off));
      read_now(0, result);
      check("CTRL keeps its value", result == control, $sformatf("0x%02x, 0x%02x before", result, control));
      read_now(1, status);
      check("STATUS shows tracking, lock and fail", status[7:4] == 4'(STATE_TRACK) && status[1:0] == 2'b11,
            $sformatf("STATUS 0x%03x", status));

      // Clear fail with a relock that is taken
      void'(slotune_dpi_relock(16));
      settle_driver(COMMAND_CYCLES);
      check("relock to N = 16 clears fail", slotune_dpi_error() == SLOTUNE_OK && lock && !fail,
            $sformatf("error %0d, lock %0d, fail %0d", slotune_dpi_error(), lock, fail));
    end

    // Write CODE1 on the edge that stores CODE2 at lock
    // The write is queued when the lock window holds 63 codes, so the driver drives it on the next edge and
    // the controller samples it on the edge of the store. A window that fails the mean test lets the write land
    // alone, and the next window tries again with the next value.
    begin
      int tries;
      int code;
      int written;
      begin_case("store_with_write");
      set_gain(-1, -1);
      clear_monitors();
      write_now(0, CTRL_ENABLE | (2 << 1) | CTRL_START);
      tries = 0;
      written = -1;
      for (int i = 0; i < COMMAND_CYCLES && !lock; i++) begin
        @(negedge ref_clk);
        if (int'(ctrl.sequencer.state) == STATE_SETTLE && int'(ctrl.lock_window.length) == LOCK_WINDOW - 1 && slotune_dpi_done() != 0) begin
          written = 32'h0002_5a00 + tries;
          void'(slotune_dpi_write(3, written));
          tries++;
        end
      end
      settle_driver(16);
      check("lock at N = 16", lock && slotune_dpi_error() == SLOTUNE_OK, $sformatf("lock %0d, error %0d", lock, slotune_dpi_error()));
      check("a write to CODE1 sampled with the store", store_writes == 1 && store_write_data == written,
            $sformatf("%0d such writes in %0d tries", store_writes, tries));
      read_now(3, code);
      check("CODE1 holds the write", code == written, $sformatf("0x%05x, 0x%05x written", code, written));
      check_codes(16);
    end

    // Clear an old bus error with the next command
    begin
      begin_case("bus_error_cleared");
      set_gain(-1, -1);
      void'(slotune_dpi_read_raw(7));
      settle_driver(16);
      check("read of register 7 gives the bus error code", slotune_dpi_error() == SLOTUNE_ERR_BUS && bus_errors == 1,
            $sformatf("error %0d", slotune_dpi_error()));
      slotune_dpi_clear();
      clear_monitors();
      cold_start(16, SEARCH_TRIALS, -1);
    end

    // Refuse fine codes per band step outside 4 to 56 and gears above 10
    begin
      int gain;
      int value;
      int result;
      begin_case("gain_limits");
      set_gain(-1, -1);
      read_now(6, gain);
      for (int k = 0; k < 4; k++) begin
        int field;
        string label;
        if (k < 2) begin
          field = k == 0 ? 3 : 57;
          label = "fine codes per band step";
          value = (gain & ~(63 << 16)) | (field << 16);
        end else begin
          field = k == 2 ? 11 : 15;
          label = k == 2 ? "tracking gear" : "acquisition gear";
          value = k == 2 ? (gain & ~(15 << 4)) | (field << 4) : (gain & ~15) | field;
        end
        clear_monitors();
        void'(slotune_dpi_write(6, value));
        settle_driver(16);
        result = slotune_dpi_error();
        slotune_dpi_clear();
        read_now(6, value);
        check($sformatf("%s %0d refused", label, field),
              result == SLOTUNE_ERR_BUS && bus_errors == 1 && value == gain,
              $sformatf("error %0d, %0d bus_error pulses, GAIN 0x%06x, 0x%06x before", result, bus_errors, value, gain));
      end
      for (int k = 0; k < 2; k++) begin
        int field;
        field = k == 0 ? 4 : 56;
        clear_monitors();
        write_now(6, (gain & ~(63 << 16)) | (field << 16));
        result = slotune_dpi_error();
        read_now(6, value);
        check($sformatf("fine codes per band step %0d taken", field), result == SLOTUNE_OK && bus_errors == 0 && value[21:16] == 6'(field),
              $sformatf("error %0d, GAIN 0x%06x", result, value));
      end
      write_now(6, gain);
      clear_monitors();
      cold_start(16, SEARCH_TRIALS, -1);
    end

    // Refuse CODEn writes under the pump map's lowest code or with bits above the codes
    begin
      int gain;
      int stored;
      int lowest;
      int value;
      int result;
      int code_before;
      int code_after;
      begin_case("code_range");
      set_gain(-1, -1);
      read_now(6, gain);
      lowest = int'(gain[11:8]) < 4 ? 4 : int'(gain[11:8]);
      void'(slotune_dpi_cold_start(16));
      settle_driver(COMMAND_CYCLES);
      read_now(4, stored);
      check("lock at N = 16", slotune_dpi_error() == SLOTUNE_OK && lock && stored[18] == 1'b1,
            $sformatf("error %0d, CODE2 0x%05x", slotune_dpi_error(), stored));
      slotune_dpi_clear();

      // Write each refused word and require the bus error and the old code
      for (int k = 0; k < 7; k++) begin
        int address;
        string label;
        address = k < 4 ? 2 + k : 4;
        case (k)
          0, 1, 2, 3: begin
            value = (stored & 32'h3fff) | (1 << 18);
            label = $sformatf("CODE%0d with pump 0", k);
          end
          4: begin
            value = (stored & 32'h3fff) | (1 << 18) | ((lowest - 1) << 14);
            label = $sformatf("CODE2 with pump %0d, under the map's lowest code %0d", lowest - 1, lowest);
          end
          5: begin
            value = stored | (1 << 19);
            label = "CODE2 with bit 19 set";
          end
          default: begin
            value = stored | (1 << 31);
            label = "CODE2 with bit 31 set";
          end
        endcase
        read_now(address, code_before);
        clear_monitors();
        void'(slotune_dpi_write(address, value));
        settle_driver(16);
        result = slotune_dpi_error();
        slotune_dpi_clear();
        read_now(address, code_after);
        check($sformatf("%s refused", label), result == SLOTUNE_ERR_BUS && bus_errors == 1 && code_after == code_before,
              $sformatf("error %0d, %0d bus_error pulses, 0x%05x read, 0x%05x before", result, bus_errors, code_after,
                        code_before));
      end

      // Follow the lowest code when GAIN moves the map's offset
      for (int k = 0; k < 2; k++) begin
        int offset;
        int least;
        offset = k == 0 ? 0 : 9;
        least = offset < 4 ? 4 : offset;
        write_now(6, (gain & ~(15 << 8)) | (offset << 8));
        read_now(2, code_before);
        clear_monitors();
        void'(slotune_dpi_write(2, (1 << 18) | ((least - 1) << 14) | 200));
        settle_driver(16);
        result = slotune_dpi_error();
        slotune_dpi_clear();
        read_now(2, code_after);
        check($sformatf("CODE0 at map offset %0d: pump %0d refused", offset, least - 1),
              result == SLOTUNE_ERR_BUS && bus_errors == 1 && code_after == code_before,
              $sformatf("error %0d, %0d bus_error pulses, CODE0 0x%05x", result, bus_errors, code_after));
        value = (1 << 18) | (least << 14) | 200;
        clear_monitors();
        write_now(2, value);
        result = slotune_dpi_error();
        read_now(2, code_after);
        check($sformatf("CODE0 at map offset %0d: pump %0d taken", offset, least),
              result == SLOTUNE_OK && bus_errors == 0 && code_after == value,
              $sformatf("error %0d, %0d bus_error pulses, CODE0 0x%05x", result, bus_errors, code_after));
      end
      write_now(6, gain);

      // Clear a code with valid low, whatever its pump field
      value = (20 << 8) | 100;
      clear_monitors();
      write_now(5, value);
      result = slotune_dpi_error();
      read_now(5, code_after);
      check("CODE3 with valid clear and pump 0 taken", result == SLOTUNE_OK && bus_errors == 0 && code_after == value,
            $sformatf("error %0d, %0d bus_error pulses, CODE3 0x%05x", result, bus_errors, code_after));

      // Preset CODE2 at the lowest code and relock from it
      value = (stored & 32'h3fff) | (1 << 18) | (lowest << 14);
      clear_monitors();
      write_now(4, value);
      result = slotune_dpi_error();
      read_now(4, code_after);
      check($sformatf("CODE2 with pump %0d taken", lowest), result == SLOTUNE_OK && bus_errors == 0 && code_after == value,
            $sformatf("error %0d, %0d bus_error pulses, CODE2 0x%05x, 0x%05x stored at lock", result, bus_errors,
                      code_after, stored));
      relock_to(16, int'(stored[7:0]));
      check($sformatf("relock keeps the written pump %0d at band %0d", lowest, stored[7:0]),
            int'(pump) == lowest && band == stored[7:0], $sformatf("pump %0d, band %0d", pump, band));
    end

    // Hold the fine code still in FAILED and IDLE
    begin
      int moves;
      int status;
      begin_case("held_fine");
      set_gain(-1, -1);
      loop.shift = 4.5e9 / ring_at(0, 0) * 0.9 - 1.0;
      expect_failure(18);
      read_now(1, status);
      watch_fine(STILL_CYCLES, moves);
      check("fine code still for 1024 cycles in FAILED", status[7:4] == 4'(STATE_FAILED) && moves == 0,
            $sformatf("state %0d, %0d cycles moved, fine %0d", status[7:4], moves, fine));
      slotune_dpi_clear();
      loop.shift = 0.0;
      clear_monitors();
      cold_start(16, SEARCH_TRIALS, -1);
      write_now(0, 2 << 1);
      read_now(1, status);
      watch_fine(STILL_CYCLES, moves);
      check("fine code still for 1024 cycles in IDLE", status[7:4] == 4'(STATE_IDLE) && moves == 0,
            $sformatf("state %0d, %0d cycles moved, fine %0d", status[7:4], moves, fine));
    end

    // Step the accumulator by 1/1024 code at the tracking gear
    begin
      int gain;
      int value;
      int result;
      int previous;
      int steps_wrong;
      real fine_sum;
      real level_sum;
      real mismatch;
      begin_case("fraction_bits");
      read_now(6, gain);
      check("GAIN resets to acquisition gear 2 and tracking gear 10", gain[3:0] == 4'd2 && gain[7:4] == 4'd10,
            $sformatf("GAIN 0x%06x", gain));
      void'(slotune_dpi_write(6, (gain & ~32'hf0) | (11 << 4)));
      settle_driver(16);
      result = slotune_dpi_error();
      slotune_dpi_clear();
      read_now(6, value);
      check("tracking gear 11 refused", result == SLOTUNE_ERR_BUS && value == gain,
            $sformatf("error %0d, GAIN 0x%06x", result, value));
      set_gain(-1, -1);
      clear_monitors();
      cold_start(16, SEARCH_TRIALS, -1);

      // Follow the accumulator through 1024 tracking cycles
      steps_wrong = 0;
      fine_sum = 0.0;
      level_sum = 0.0;
      @(negedge ref_clk);
      previous = int'(ctrl.integrator.level);
      for (int i = 0; i < FRACTION_SPAN; i++) begin
        @(negedge ref_clk);
        if (int'(ctrl.integrator.level) - previous != 1 && previous - int'(ctrl.integrator.level) != 1)
          steps_wrong++;
        previous = int'(ctrl.integrator.level);
        fine_sum += fine;
        level_sum += previous;
      end
      mismatch = fine_sum / FRACTION_SPAN - level_sum / FRACTION_SPAN / FRACTION_SPAN;
      check("every tracking decision steps the accumulator by one", steps_wrong == 0 && lock,
            $sformatf("%0d of %0d steps otherwise", steps_wrong, FRACTION_SPAN));
      check("mean fine code equals the accumulator in 1024ths of a code", mismatch < 1.0 / FRACTION_SPAN && mismatch > -1.0 / FRACTION_SPAN,
            $sformatf("mean fine %0.4f, accumulator %0.4f codes", fine_sum / FRACTION_SPAN, level_sum / FRACTION_SPAN / FRACTION_SPAN));
    end

    // Store every ratio by cold starts, then relock to each
    begin
      int stored [4];
      begin_case("relock_all");
      set_gain(-1, -1);
      for (int k = 0; k < 4; k++) begin
        void'(slotune_dpi_cold_start(12 + 2 * k));
        settle_driver(COMMAND_CYCLES);
        read_now(2 + k, stored[k]);
        check($sformatf("cold start at N = %0d stores CODE%0d", 12 + 2 * k, k),
              slotune_dpi_error() == SLOTUNE_OK && lock && stored[k][18] == 1'b1,
              $sformatf("error %0d, CODE%0d 0x%05x", slotune_dpi_error(), k, stored[k]));
      end
      for (int k = 0; k < 4; k++)
        relock_to(12 + 2 * k, int'(stored[k][7:0]));
    end

    // Lose lock at the fine rail after a drift, reacquire one band up and store again
    // The second and third cases set the ring's band step at 0.6 and 1.5 times GAIN's fine codes per band step.
    for (int k = 0; k < 3; k++) begin
      begin_case(k == 0 ? "relearn" : k == 1 ? "relearn_narrow" : "relearn_wide");
      relearn(k == 0 ? 1.0 : k == 1 ? 0.6 : 1.5);
    end

    // Step the ring by 2% either way while tracking
    for (int k = 0; k < 2; k++) begin
      begin_case(k == 0 ? "slip_fast" : "slip_slow");
      slip_and_relock(k == 0 ? SLIP_STEP : -SLIP_STEP);
    end

    // Track a small step of the ring without losing lock
    begin
      real first_mean;
      real last_mean;
      real expected;
      real target_hz;
      int  drops;
      begin_case("slip_small");
      set_gain(-1, -1);
      void'(slotune_dpi_cold_start(16));
      settle_driver(COMMAND_CYCLES);
      check("lock at N = 16", slotune_dpi_error() == SLOTUNE_OK && lock, $sformatf("error %0d", slotune_dpi_error()));
      mean_fine(FRACTION_SPAN, first_mean);
      loop.reach = SLIP_REACH;
      clear_monitors();
      loop.shift = SLIP_SMALL;
      drops = 0;
      for (int i = 0; i < HOLD_CYCLES; i++) begin
        @(negedge ref_clk);
        if (!lock || fail)
          drops++;
      end
      check($sformatf("lock high and fail low for %0d cycles after a 0.1%% step", HOLD_CYCLES), drops == 0 && unlock_ps < 0.0,
            $sformatf("%0d cycles without lock, states %s", drops, states_from(0)));
      mean_fine(FRACTION_SPAN, last_mean);
      target_hz = 16 * 1.0e12 / REF_PERIOD_PS;
      expected = fine_at(int'(band), target_hz / (1.0 + SLIP_SMALL)) - fine_at(int'(band), target_hz);
      check("mean fine code follows the step within half a code", last_mean - first_mean - expected <= 0.5 && expected - last_mean + first_mean <= 0.5,
            $sformatf("moved %0.2f codes, %0.2f expected", last_mean - first_mean, expected));
    end

    // Relock while a search runs
    begin
      int stored;
      int code;
      int first;
      int windows;
      begin_case("relock_in_search");
      set_gain(-1, -1);
      void'(slotune_dpi_cold_start(16));
      settle_driver(COMMAND_CYCLES);
      read_now(4, stored);
      check("lock at N = 16 stores CODE2", slotune_dpi_error() == SLOTUNE_OK && lock && stored[18],
            $sformatf("error %0d, CODE2 0x%05x", slotune_dpi_error(), stored));

      // Start at N = 12 and relock to N = 16 in the fourth trial's count
      clear_monitors();
      write_now(0, CTRL_ENABLE | CTRL_START);
      for (int i = 0; i < COMMAND_CYCLES && !(trials == 3 && int'(ctrl.sequencer.state) == STATE_TRIAL_COUNT); i++)
        @(negedge ref_clk);
      windows = trials;
      first = states_seen.size();
      void'(slotune_dpi_write(0, CTRL_ENABLE | (2 << 1) | CTRL_RELOCK));
      for (int i = 0; i < COMMAND_CYCLES && !lock; i++)
        @(negedge ref_clk);
      settle_driver(16);
      check("lock within 3 us of the relock, fail low", lock && !fail && lock_ps - command_ps <= COLD_LIMIT_NS * 1000.0,
            lock ? microseconds(lock_ps - command_ps) : "no lock");
      while (first < states_seen.size() && states_seen[first] != STATE_RESTART)
        first++;
      check("search left for RESTART, ACQUIRE, SETTLE and TRACK", recall_sequence(first) && trials == windows + 1,
            $sformatf("states %s, %0d count windows from the fourth on", states_from(0), trials - windows));
      check("m of the relock", m == 2'd2, $sformatf("m %0d", m));
      check("stored band recalled, pump held off one cycle", recall_band == int'(stored[7:0]) && recall_hold == 1,
            $sformatf("band %0d, %0d stored, pfd_en low for %0d cycles", recall_band, stored[7:0], recall_hold));
      read_now(2, code);
      check("CODE0 still empty, CODE2 stored once", code == 0 && stores[0] == 0 && stores[2] == 1,
            $sformatf("CODE0 0x%05x, %0d stores to CODE0 and %0d to CODE2", code, stores[0], stores[2]));
      check_codes(16);
    end

    // Write a new ratio while a relock runs
    begin
      int code;
      int control;
      int other;
      int m_moved;
      begin_case("ratio_in_relock");
      set_gain(-1, -1);
      void'(slotune_dpi_cold_start(14));
      settle_driver(COMMAND_CYCLES);
      void'(slotune_dpi_cold_start(16));
      settle_driver(COMMAND_CYCLES);
      read_now(4, other);
      check("CODE1 and CODE2 stored by cold starts", slotune_dpi_error() == SLOTUNE_OK && lock && other[18],
            $sformatf("error %0d, CODE2 0x%05x", slotune_dpi_error(), other));

      // Relock to N = 14 and write ratio 2 with no command once the loop has closed
      clear_monitors();
      write_now(0, CTRL_ENABLE | (1 << 1) | CTRL_RELOCK);
      for (int i = 0; i < COMMAND_CYCLES && int'(ctrl.sequencer.state) != STATE_ACQUIRE; i++)
        @(negedge ref_clk);
      void'(slotune_dpi_write(0, CTRL_ENABLE | (2 << 1)));
      m_moved = 0;
      for (int i = 0; i < COMMAND_CYCLES && !lock; i++) begin
        @(negedge ref_clk);
        if (m != 2'd1)
          m_moved++;
      end
      settle_driver(16);
      check("lock within 3 us of the relock, fail low", lock && !fail && lock_ps - command_ps <= COLD_LIMIT_NS * 1000.0,
            lock ? microseconds(lock_ps - command_ps) : "no lock");
      check("relock runs RESTART, ACQUIRE, SETTLE and TRACK once", recall_sequence(1) && trials == 0,
            $sformatf("states %s, %0d count windows", states_from(0), trials));
      check("m stays 1 through the ratio write", m_moved == 0 && m == 2'd1, $sformatf("m %0d, %0d cycles otherwise", m, m_moved));
      read_now(0, control);
      check("CTRL holds ratio 2", control == (CTRL_ENABLE | (2 << 1)), $sformatf("CTRL 0x%02x", control));
      read_now(4, code);
      check("codes stored to CODE1 only, CODE2 kept", stores[1] == 1 && stores[2] == 0 && stores[0] == 0 && stores[3] == 0 && code == other,
            $sformatf("stores %0d %0d %0d %0d, CODE2 0x%05x, 0x%05x before", stores[0], stores[1], stores[2], stores[3], code, other));
      check_codes(14);
    end

    // Write a relock, and then a start, on the edge that stores the codes
    // The write is queued half a cycle before the edge on which the lock window closes, so the controller
    // samples it on the edge of the store.
    begin
      int code;
      int stored;
      int first;
      begin_case("store_command");
      set_gain(-1, -1);
      read_now(4, code);
      check("CODE2 empty after reset", code == 0, $sformatf("CODE2 0x%05x", code));
      clear_monitors();
      write_now(0, CTRL_ENABLE | (2 << 1) | CTRL_START);
      for (int i = 0; i < COMMAND_CYCLES && !store_coming(); i++)
        @(negedge ref_clk);
      void'(slotune_dpi_write(0, CTRL_ENABLE | (2 << 1) | CTRL_RELOCK));
      first = states_seen.size();
      for (int i = 0; i < COMMAND_CYCLES && lock_rises < 2; i++)
        @(negedge ref_clk);
      settle_driver(16);
      check("relock to the empty CODE2 sampled with its store", command_stores == 1 && stores[2] == 2,
            $sformatf("%0d commands with a store, %0d stores to CODE2", command_stores, stores[2]));
      check("relock taken, fail low, lock again", lock && !fail && fail_ps < 0.0 && lock_rises == 2,
            $sformatf("lock %0d, fail %0d, lock rose %0d times", lock, fail, lock_rises));
      while (first < states_seen.size() && states_seen[first] != STATE_RESTART)
        first++;
      check("TRACK, then RESTART, ACQUIRE, SETTLE and TRACK", states_seen[first - 1] == STATE_TRACK && recall_sequence(first),
            $sformatf("states %s", states_from(0)));
      read_now(4, stored);
      check("codes just stored recalled, pump held off one cycle, m 2",
            recall_band == int'(stored[7:0]) && recall_hold == 1 && m == 2'd2 && trials == SEARCH_TRIALS,
            $sformatf("band %0d recalled, %0d stored, pfd_en low for %0d cycles, m %0d, %0d count windows",
                      recall_band, stored[7:0], recall_hold, m, trials));
      check_codes(16);

      // Start at N = 12 on the edge of the next store, from a relock to N = 16
      clear_monitors();
      write_now(0, CTRL_ENABLE | (2 << 1) | CTRL_RELOCK);
      for (int i = 0; i < COMMAND_CYCLES && !store_coming(); i++)
        @(negedge ref_clk);
      void'(slotune_dpi_write(0, CTRL_ENABLE | CTRL_START));
      settle_driver(16);
      first = states_seen.size();
      for (int i = 0; i < COMMAND_CYCLES && !(lock && m == 2'd0); i++)
        @(negedge ref_clk);
      settle_driver(16);
      read_now(4, code);
      check("start sampled with the store of CODE2, which lands", command_stores == 1 && stores[2] == 1 && code[18],
            $sformatf("%0d commands with a store, %0d stores to CODE2, CODE2 0x%05x", command_stores, stores[2], code));
      check("cold start at N = 12 follows with 8 count windows", lock && !fail && m == 2'd0 && trials == SEARCH_TRIALS && stores[0] == 1,
            $sformatf("lock %0d, fail %0d, m %0d, %0d count windows, %0d stores to CODE0, states %s",
                      lock, fail, m, trials, stores[0], states_from(0)));
      check_codes(12);
    end

    // Reset in mid-search and check every register and output
    begin
      int value;
      int error;
      int moved;
      begin_case("reset_in_search");
      set_gain(0, 0);
      write_now(3, 32'h0002_5a5a);
      clear_monitors();
      write_now(0, CTRL_ENABLE | (2 << 1) | CTRL_START);
      for (int i = 0; i < COMMAND_CYCLES && !(trials == 4 && int'(ctrl.sequencer.state) == STATE_TRIAL_COUNT); i++)
        @(negedge ref_clk);
      check("reset asserted in the fifth trial's count", trials == 4 && int'(ctrl.sequencer.state) == STATE_TRIAL_COUNT,
            $sformatf("%0d count windows, state %0d", trials, ctrl.sequencer.state));
      rst_n = 1'b0;
      cycles(4);
      rst_n = 1'b1;
      cycles(2);
      settle_driver(16);
      slotune_dpi_clear();
      clear_monitors();
      check("outputs at their reset values",
            band == 8'd128 && fine == 6'd32 && pump == 4'd4 && m == 2'd0 && !pfd_en && restart && !lock && !fail && !busy &&
            !bus_error && bus_rdata == 32'd0,
            $sformatf("band %0d fine %0d pump %0d m %0d pfd_en %0d restart %0d lock %0d fail %0d busy %0d bus_error %0d rdata 0x%0x",
                      band, fine, pump, m, pfd_en, restart, lock, fail, busy, bus_error, bus_rdata));
      read_now(0, value);
      check("CTRL reads 0", value == 0, $sformatf("0x%02x", value));
      read_now(1, value);
      check("STATUS reads 0 (IDLE, no flag)", value == 0, $sformatf("0x%03x", value));
      for (int k = 0; k < 4; k++) begin
        read_now(2 + k, value);
        check($sformatf("CODE%0d reads 0", k), value == 0, $sformatf("0x%05x", value));
      end
      read_now(6, value);
      check("GAIN reads its reset value, with the tables' fine codes per band step",
            value == (GAIN_RESET | (GAIN_FINE_STEP << 16)), $sformatf("0x%06x", value));
      void'(slotune_dpi_read_raw(7));
      settle_driver(16);
      error = slotune_dpi_error();
      slotune_dpi_clear();
      check("register 7 still gives the bus error", error == SLOTUNE_ERR_BUS && bus_errors == 1, $sformatf("error %0d", error));
      moved = 0;
      for (int i = 0; i < 4 * SEARCH_CYCLES; i++) begin
        @(negedge ref_clk);
        if (band != 8'd128 || fine != 6'd32 || !restart || pfd_en)
          moved++;
      end
      check("IDLE held with no count window", states_from(0) == "0" && trials == 0 && moved == 0,
            $sformatf("states %s, %0d count windows, %0d cycles moved", states_from(0), trials, moved));
      set_gain(-1, -1);
      clear_monitors();
      cold_start(16, SEARCH_TRIALS, -1);
    end

    // Pull in without overshoot from a cold start
    begin_case("deadbeat_cold");
    set_gain(-1, -1);
    clear_monitors();
    deadbeat = 1'b1;
    cold_start(12, SEARCH_TRIALS, -1);
    check("settling gear taken with fewer than two turns", settle_turns == 0 || settle_turns == 1,
          $sformatf("%0d turns", settle_turns));
    deadbeat = 1'b0;

    // Relock without overshoot from codes that are exactly right
    begin
      int stored;
      begin_case("deadbeat_relock");
      set_gain(-1, -1);
      void'(slotune_dpi_cold_start(12));
      settle_driver(COMMAND_CYCLES);
      read_now(2, stored);
      check("lock at N = 12", slotune_dpi_error() == SLOTUNE_OK && lock, $sformatf("error %0d", slotune_dpi_error()));
      deadbeat = 1'b1;
      relock_to(12, int'(stored[7:0]));
      check("settling gear taken with fewer than two turns", settle_turns == 0 || settle_turns == 1,
            $sformatf("%0d turns", settle_turns));
      deadbeat = 1'b0;
    end

    // Relock after the ring has moved since the codes were stored, at every corner
    // The last factor is the ring's own move at a fixed band from 27 C and 0.7 V to 125 C and 0.665 V at tt.
    for (int c = 0; c < 3; c++)
      for (int k = 0; k < 3; k++) begin
        begin_case($sformatf("moved_%s_%s", corner_name(c), factor_name(k)));
        relock_moved(c, k == 0 ? 0.97 : k == 1 ? 0.95 : 0.806);
      end

    // Time out in the driver
    begin_case("driver_timeout");
    set_gain(-1, -1);
    slotune_dpi_set_timeout(200);
    void'(slotune_dpi_cold_start(16));
    settle_driver(COMMAND_CYCLES);
    check("driver returns the timeout code", slotune_dpi_error() == SLOTUNE_ERR_TIMEOUT, $sformatf("error %0d", slotune_dpi_error()));
    check("driver gives up within 210 cycles", $realtime - command_ps <= 210 * REF_PERIOD_PS,
          microseconds($realtime - command_ps));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
