// Sequencer

`timescale 1ps/1ps

module slotune_sequencer (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        enable,
  input  logic [1:0]  ratio,
  input  logic        start,
  input  logic        relock,
  input  logic        refused,
  input  logic [3:0]  acquire_gear,
  input  logic [3:0]  track_gear,
  input  logic [3:0]  pump_offset,
  input  logic [3:0]  pump_slope,
  input  logic [5:0]  fine_step,
  input  logic [17:0] recall,

  input  logic        early,
  input  logic [7:0]  fb_count,
  input  logic [7:0]  fb_count_mid,
  input  logic [5:0]  fine,
  input  logic [15:0] level,
  input  logic        window_found,
  input  logic [5:0]  window_mean,

  output logic [7:0]  band,
  output logic [3:0]  pump,
  output logic [1:0]  m,
  output logic        pfd_en,
  output logic        restart,
  output logic        lock,
  output logic        fail,
  output logic        busy,
  output logic [3:0]  state,

  output logic [3:0]  gear,
  output logic        load,
  output logic        hold,
  output logic [5:0]  preset,
  output logic        window_clear,
  output logic        window_sample,

  output logic        store,
  output logic [1:0]  store_ratio,
  output logic [18:0] store_code
);

  // States as read in STATUS
  localparam logic [3:0] IDLE        = 4'd0;
  localparam logic [3:0] TRIAL_HOLD  = 4'd1;
  localparam logic [3:0] TRIAL_COUNT = 4'd2;
  localparam logic [3:0] TRIAL_SYNC  = 4'd3;
  localparam logic [3:0] END_HOLD    = 4'd4;
  localparam logic [3:0] END_COUNT   = 4'd5;
  localparam logic [3:0] END_SYNC    = 4'd6;
  localparam logic [3:0] RESTART     = 4'd7;
  localparam logic [3:0] ACQUIRE     = 4'd8;
  localparam logic [3:0] SETTLE      = 4'd9;
  localparam logic [3:0] TRACK       = 4'd10;
  localparam logic [3:0] FAILED      = 4'd11;

  // Cycle and edge counts
  localparam logic [4:0]  HOLD_LAST       = 5'd3;
  localparam logic [4:0]  COUNT_LAST      = 5'd31;
  localparam logic [4:0]  SYNC_LAST       = 5'd1;
  localparam logic [10:0] WATCHDOG_LAST   = 11'd2047;
  localparam logic [7:0]  TARGET          = 8'd32;
  localparam logic [7:0]  SURELY_SLOW     = 8'd30;
  localparam logic [7:0]  SURELY_FAST     = 8'd33;
  localparam logic [1:0]  FLUSH_CYCLES    = 2'd2;
  localparam logic [7:0]  TALLY_START     = 8'hff;
  localparam logic [6:0]  SATURATION_LAST = 7'd127;
  localparam logic [13:0] QUIET_CODES     = 14'd8;

  // Codes
  localparam logic [3:0] SETTLE_GEAR = 4'd4;
  localparam logic [5:0] FINE_MID    = 6'd32;
  localparam logic [5:0] FINE_TOP    = 6'd63;
  localparam logic [5:0] STEP_LOW    = 6'd3;
  localparam logic [5:0] STEP_HIGH   = 6'd60;
  localparam logic [7:0] BAND_MID    = 8'h80;
  localparam logic [7:0] BAND_TOP    = 8'hff;

  localparam logic [1:0] NONE = 2'd0;
  localparam logic [1:0] UP   = 2'd1;
  localparam logic [1:0] DOWN = 2'd2;

  logic [4:0]  timer;
  logic [7:0]  mask;
  logic [5:0]  start_fine;
  logic [7:0]  count_base;
  logic [1:0]  ratio_held;
  logic [10:0] watchdog;
  logic        watchdog_on;
  logic [1:0]  reversals;
  logic [1:0]  direction;
  logic [5:0]  previous_code;
  logic [13:0] quiet;
  logic [6:0]  saturation;
  logic [7:0]  expected;
  logic [1:0]  flush;
  logic [7:0]  recall_band;
  logic [5:0]  recall_fine;
  logic [3:0]  recall_pump;
  logic        last_trial;
  logic [7:0]  next_trial;

  logic [7:0]  band_next;
  logic [3:0]  mapped_pump;
  logic [7:0]  counted;
  logic        fast;
  logic        end_missed;
  logic [7:0]  band_kept;
  logic        closing;
  logic        step_up;
  logic        step_down;
  logic [6:0]  fine_raised;
  logic [5:0]  stepped_fine;
  logic        at_top;
  logic        at_bottom;
  logic        pushing;
  logic        saturated;
  logic [5:0]  code;
  logic        turned;
  logic        still;
  logic [13:0] quiet_last;
  logic        timed_out;
  logic        rail;
  logic        tallying;
  logic signed [7:0] offset;
  logic        ahead;
  logic        behind;
  logic        strayed;
  logic        steer_up;
  logic        steer_down;
  logic        steered;

  // Map the pump code of the next band
  slotune_pump_map pump_map (
    .band(band_next),
    .offset(pump_offset),
    .slope(pump_slope),
    .pump(mapped_pump)
  );

  // Split the stored code
  assign recall_band  = recall[7:0];
  assign recall_fine  = recall[13:8];
  assign recall_pump  = recall[17:14];

  // Walk the trial bit down
  assign last_trial = mask[0];
  assign next_trial = mask >> 1;

  // Judge a count
  // A trial reads a count of 32 or more as a fast ring, and the trial's bit is
  // kept, because a higher band adds capacitance.
  assign counted   = fb_count - count_base;
  assign fast      = counted >= TARGET;
  assign band_kept = fast ? band : band & ~mask;

  // Step the band near the ends of the fine range
  assign closing      = state == ACQUIRE || state == SETTLE;
  assign step_up      = closing && fine >= STEP_HIGH && band != BAND_TOP;
  assign step_down    = closing && fine <= STEP_LOW && band != 8'd0;
  assign fine_raised  = {1'b0, fine} + {1'b0, fine_step};
  assign stepped_fine = step_up ? (fine > fine_step ? fine - fine_step : 6'd0)
                                : (fine_raised[6] ? FINE_TOP : fine_raised[5:0]);

  // Detect saturation at an end band
  // Fail only after 128 outward decisions. The first feedback edge after a restart comes up to a ring
  // period early, and at the lowest pump code the proportional path takes some 40 to 60 reference
  // cycles to pull it in, all of them early decisions.
  assign at_top    = band == BAND_TOP && fine == FINE_TOP;
  assign at_bottom = band == 8'd0 && fine == 6'd0;
  assign pushing   = (at_top && early) || (at_bottom && !early);
  assign saturated = closing && pushing && saturation == SATURATION_LAST;

  // Judge the end band only on a sure count
  // The first feedback edge comes N - 1 to N ring periods after the release, plus the restart and
  // divider delays, so a count of 31 or 32 can come from a ring on either side of the target. The
  // end band fails only on a count beyond them, and the saturation check or the timeout settles the
  // rest once the loop is closed.
  assign end_missed = band == 8'd0 ? counted <= SURELY_SLOW : counted >= SURELY_FAST;

  // Detect a turn of the fine code
  assign code   = level[15:10];
  assign turned = (code > previous_code && direction == DOWN) ||
                  (code < previous_code && direction == UP);

  // Detect a loop that has stopped moving
  // A steady pull-in at the acquisition gear F moves the integer part every 2^F decisions, so 8 codes'
  // worth of decisions with no change means that the decisions have balanced. Cycles at a rail do not
  // count, because a saturated accumulator is pinned, not settled.
  assign still      = state == ACQUIRE && code == previous_code && !rail;
  assign quiet_last = (QUIET_CODES << (gear > 4'd10 ? 4'd10 : gear)) - 14'd1;

  // Check the lock
  assign timed_out    = watchdog_on && watchdog == WATCHDOG_LAST;
  assign rail         = fine == 6'd0 || fine == FINE_TOP;

  // Tally the feedback edges against the reference cycles since the release
  // The mid-period count is exact while every feedback edge lies within half a reference period of its
  // reference edge, so any offset from the expected count means that one has strayed further. A loop
  // that slips cycles must first stray, whatever its slip rate, and the count is only taken again at a
  // release, where the PFD starts afresh too. The 8-bit difference is read as signed.
  assign tallying = (closing || state == TRACK) && flush == 2'd0;
  assign offset   = $signed(fb_count_mid - expected);
  assign ahead    = tallying && offset > 8'sd0;
  assign behind   = tallying && offset < 8'sd0;
  assign strayed  = ahead || behind;

  // Steer the band by the side of a stray edge
  // A stray edge means a frequency error that the proportional path can't hold, and such a loop's
  // sampler decisions balance and hold the fine code still, so the band is stepped without moving the
  // fine code. A ring that runs fast has strayed ahead and needs a higher band.
  assign steer_up   = ahead && band != BAND_TOP && !step_up && !step_down;
  assign steer_down = behind && band != 8'd0 && !step_up && !step_down;
  assign steered    = steer_up || steer_down;

  assign busy = state != IDLE && state != TRACK && state != FAILED;

  // Drive the integrator
  always_comb begin
    load   = 1'b0;
    hold   = 1'b0;
    preset = start_fine;
    if (!enable) begin
      hold = 1'b1;
    end else if (start) begin
      load   = 1'b1;
      preset = FINE_MID;
    end else if (relock) begin
      load   = 1'b1;
      preset = recall_fine;
    end else begin
      case (state)
        TRIAL_HOLD, TRIAL_COUNT, END_HOLD, END_COUNT, END_SYNC, RESTART:
          load = 1'b1;
        TRIAL_SYNC: begin
          load = 1'b1;
          if (timer == SYNC_LAST && last_trial && band_kept == 8'd0)
            preset = 6'd0;
          else if (timer == SYNC_LAST && last_trial && band_kept == BAND_TOP)
            preset = FINE_TOP;
        end
        ACQUIRE, SETTLE: begin
          load   = step_up || step_down;
          preset = stepped_fine;
        end
        TRACK:
          ;
        default:
          hold = 1'b1;
      endcase
    end
  end

  // Collect the lock window at the settling gear
  // Saturated codes and band steps restart the window.
  assign window_clear  = state != SETTLE || load || rail;
  assign window_sample = state == SETTLE && !load && !rail;

  // Choose the next band
  always_comb begin
    band_next = band;
    if (enable && start)
      band_next = BAND_MID;
    else if (enable && relock)
      band_next = recall_band;
    else if (enable && state == TRIAL_SYNC && timer == SYNC_LAST)
      band_next = last_trial ? band_kept : band_kept | next_trial;
    else if (enable && step_up)
      band_next = band + 8'd1;
    else if (enable && step_down)
      band_next = band - 8'd1;
    else if (enable && steer_up)
      band_next = band + 8'd1;
    else if (enable && steer_down)
      band_next = band - 8'd1;
  end

  // Store the codes at lock
  assign store = enable && !start && !relock && !timed_out && !saturated &&
                 state == SETTLE && window_found && !load && !strayed;
  assign store_ratio = ratio_held;
  assign store_code  = {1'b1, pump, window_mean, band};

  // Sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      band          <= BAND_MID;
      pump          <= 4'd4;
      m             <= 2'd0;
      pfd_en        <= 1'b0;
      restart       <= 1'b1;
      lock          <= 1'b0;
      fail          <= 1'b0;
      gear          <= 4'd2;
      timer         <= 5'd0;
      mask          <= BAND_MID;
      start_fine    <= FINE_MID;
      count_base    <= 8'd0;
      ratio_held    <= 2'd0;
      watchdog      <= 11'd0;
      watchdog_on   <= 1'b0;
      reversals     <= 2'd0;
      direction     <= NONE;
      previous_code <= FINE_MID;
      quiet         <= 14'd0;
      saturation    <= 7'd0;
      expected      <= 8'd0;
      flush         <= FLUSH_CYCLES;
    end else begin
      band  <= band_next;
      timer <= timer + 5'd1;
      if (band_next != band)
        pump <= mapped_pump;

      // Time out a sequence
      if (watchdog_on)
        watchdog <= watchdog + 11'd1;

      // Count pushes at an end band
      // A restart from the end band's rail keeps the count, so a loop that strays there still fails.
      if ((!closing && state != RESTART) || (!at_top && !at_bottom))
        saturation <= 7'd0;
      else if (pushing)
        saturation <= saturation + 7'd1;

      // Follow the direction of the fine code
      if (load) begin
        direction     <= NONE;
        previous_code <= preset;
      end else if (code != previous_code) begin
        direction     <= code > previous_code ? UP : DOWN;
        previous_code <= code;
        if (turned && reversals != 2'd3)
          reversals <= reversals + 2'd1;
      end

      // Count decisions with the integer part still
      if (load || steered || !still)
        quiet <= 14'd0;
      else
        quiet <= quiet + 14'd1;

      // Advance the expected count from the release
      // The counter is cleared in RESTART, and the mid-period copy reads the count of the falling edge
      // one and a half cycles earlier. The first feedback edge comes about a cycle after the release, so
      // the expected count is 0 two cycles after it, and the tally starts on the third.
      if (!closing && state != TRACK)
        flush <= FLUSH_CYCLES;
      else if (flush != 2'd0)
        flush <= flush - 2'd1;
      if (state == RESTART)
        expected <= TALLY_START;
      else
        expected <= expected + 8'd1;

      // Flag a refused relock and leave the loop running
      if (refused)
        fail <= 1'b1;

      if (!enable) begin
        // Stop with the dividers held
        state       <= IDLE;
        restart     <= 1'b1;
        pfd_en      <= 1'b0;
        lock        <= 1'b0;
        watchdog_on <= 1'b0;
      end else if (start) begin
        // Begin a cold start
        state       <= TRIAL_HOLD;
        pump        <= mapped_pump;
        mask        <= BAND_MID;
        start_fine  <= FINE_MID;
        m           <= ratio;
        ratio_held  <= ratio;
        gear        <= acquire_gear;
        restart     <= 1'b1;
        pfd_en      <= 1'b0;
        lock        <= 1'b0;
        fail        <= 1'b0;
        timer       <= 5'd0;
        watchdog    <= 11'd0;
        watchdog_on <= 1'b1;
      end else if (relock) begin
        // Recall the stored codes
        state       <= RESTART;
        pump        <= recall_pump;
        start_fine  <= recall_fine;
        m           <= ratio;
        ratio_held  <= ratio;
        gear        <= acquire_gear;
        restart     <= 1'b1;
        pfd_en      <= 1'b0;
        lock        <= 1'b0;
        fail        <= 1'b0;
        watchdog    <= 11'd0;
        watchdog_on <= 1'b1;
      end else if (timed_out || saturated) begin
        // Give up
        state       <= FAILED;
        restart     <= 1'b1;
        pfd_en      <= 1'b0;
        lock        <= 1'b0;
        fail        <= 1'b1;
        watchdog_on <= 1'b0;
      end else if (strayed) begin
        // Restart from the present codes, on the steered band
        // A stray ends lock, and in TRACK the timeout starts again.
        state      <= RESTART;
        restart    <= 1'b1;
        pfd_en     <= 1'b0;
        lock       <= 1'b0;
        gear       <= acquire_gear;
        start_fine <= step_up || step_down ? stepped_fine : fine;
        if (state == TRACK) begin
          watchdog    <= 11'd0;
          watchdog_on <= 1'b1;
        end
      end else begin
        case (state)
          TRIAL_HOLD, END_HOLD: begin
            // Release the dividers on the edge that opens the count
            if (timer == HOLD_LAST) begin
              state      <= state == TRIAL_HOLD ? TRIAL_COUNT : END_COUNT;
              restart    <= 1'b0;
              count_base <= fb_count;
              timer      <= 5'd0;
            end
          end

          TRIAL_COUNT, END_COUNT: begin
            // Hold the dividers at the end of the count
            if (timer == COUNT_LAST) begin
              state   <= state == TRIAL_COUNT ? TRIAL_SYNC : END_SYNC;
              restart <= 1'b1;
              timer   <= 5'd0;
            end
          end

          TRIAL_SYNC: begin
            // Keep or clear the trial's bit
            if (timer == SYNC_LAST) begin
              timer <= 5'd0;
              if (!mask[0]) begin
                state <= TRIAL_HOLD;
                mask  <= mask >> 1;
              end else if (band_kept == 8'd0) begin
                state      <= END_HOLD;
                start_fine <= 6'd0;
              end else if (band_kept == BAND_TOP) begin
                state      <= END_HOLD;
                start_fine <= FINE_TOP;
              end else begin
                state <= RESTART;
              end
            end
          end

          END_SYNC: begin
            // Fail the end band on a sure count from the wrong side
            if (timer == SYNC_LAST) begin
              timer <= 5'd0;
              if (!end_missed) begin
                state <= RESTART;
              end else begin
                state       <= FAILED;
                fail        <= 1'b1;
                watchdog_on <= 1'b0;
              end
            end
          end

          RESTART: begin
            // Release the dividers and the PFD together
            state     <= ACQUIRE;
            restart   <= 1'b0;
            pfd_en    <= 1'b1;
            reversals <= 2'd0;
          end

          ACQUIRE: begin
            // Shift to the settling gear after two turns or a quiet count
            if (step_up || step_down) begin
              reversals <= 2'd0;
            end else if ((turned && reversals == 2'd1) || (still && quiet == quiet_last)) begin
              state <= SETTLE;
              gear  <= SETTLE_GEAR;
            end
          end

          SETTLE: begin
            // Flag lock, or go back after a band step
            if (step_up || step_down) begin
              state     <= ACQUIRE;
              gear      <= acquire_gear;
              reversals <= 2'd0;
            end else if (window_found) begin
              state       <= TRACK;
              gear        <= track_gear;
              lock        <= 1'b1;
              watchdog_on <= 1'b0;
            end
          end

          TRACK: begin
            // Drop lock at a rail
            if (rail) begin
              state       <= ACQUIRE;
              gear        <= acquire_gear;
              lock        <= 1'b0;
              reversals   <= 2'd0;
              direction   <= NONE;
              watchdog    <= 11'd0;
              watchdog_on <= 1'b1;
            end
          end

          default:
            ;
        endcase
      end
    end
  end

endmodule
