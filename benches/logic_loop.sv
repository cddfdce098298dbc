// Behavioural ring, dividers, PFD and sampler

`timescale 1ps/1fs

module logic_loop (
  input  logic       ref_clk,
  input  logic [7:0] band,
  input  logic [5:0] fine,
  input  logic [3:0] pump,
  input  logic [1:0] m,
  input  logic       pfd_en,
  input  logic       restart,
  output logic       fb,
  output logic       early
);

  `include "ring_tables.svh"

  localparam real PFD_RESET_PS = 16.0;
  localparam real ENABLE_DELAY_PS = 20.0;

  // Corner of the tables, set by the bench: 0 tt, 1 ss, 2 ff
  int corner = 0;

  // Relative frequency offset of the ring, set by the bench
  real shift = 0.0;

  // Largest relative change of the ring's frequency that vp gives, set by the bench
  // vp moves the ring by its measured share at each vp from rail to rail. A smaller reach lets a step of the
  // ring beyond it make the loop slip sooner.
  real reach = 1.0;

  // Scale of every band's period offset from the fine band, set by the bench
  // It multiplies the ring's band step against GAIN's fine codes per band step.
  real band_scale = 1.0;

  real vp_delta = 0.0;
  real settled_ps = 0.0;
  real fb_edge_ps = 0.0;
  logic ring = 1'b0;
  logic clk_half = 1'b1;
  logic [3:0] count = 4'd0;
  logic [5:0] fine_latched = 6'd32;
  logic ref_delayed = 1'b0;
  logic fb_delayed = 1'b0;
  logic up = 1'b0;
  logic dn = 1'b0;
  logic both = 1'b0;
  logic pfd_enable = 1'b0;
  logic pfd_reset;
  logic decision = 1'b0;
  logic pump_up = 1'b0;
  logic pump_dn = 1'b0;
  int   pump_code = 4;

  initial begin
    fb = 1'b1;
    early = 1'b0;
  end

  // Find vp in the corner's sweep, as the point below it and the weight of the point above
  // The search is a while loop, so that Verilator does not unroll it.
  // The corner and the pump's state are arguments, so that the functions are pure and Verilator compiles
  // each once instead of at every call.
  function automatic void vp_point(input int c, input real vp, output int k, output real weight);
    int last;
    last = VP_POINTS[c] - 1;
    k = 0;
    while (k < last - 1 && vp > VP_SWEEP_V[c][k + 1])
      k++;
    if (vp <= VP_SWEEP_V[c][0])
      weight = 0.0;
    else if (vp >= VP_SWEEP_V[c][last])
      weight = 1.0;
    else
      weight = (vp - VP_SWEEP_V[c][k]) / (VP_SWEEP_V[c][k + 1] - VP_SWEEP_V[c][k]);
  endfunction

  // Look up the pump's net current at vp
  function automatic real pump_current(input int c, input int code, input bit source, input bit sink, input real vp);
    /* verilator no_inline_task */
    int  k;
    real weight;
    real current;
    vp_point(c, vp, k, weight);
    current = 0.0;
    if (source)
      current += PUMP_UP_A[c][code][k] * (1.0 - weight) + PUMP_UP_A[c][code][k + 1] * weight;
    if (sink)
      current -= PUMP_DN_A[c][code][k] * (1.0 - weight) + PUMP_DN_A[c][code][k + 1] * weight;
    return current;
  endfunction

  // Advance vp to now
  // The pump's current, read at vp at the start of the interval, drives the filter's Thevenin resistance in
  // parallel with Cp. The ring calls this every half period, so each interval is a small part of R Cp.
  task automatic settle_vp();
    real target;
    real elapsed;
    real tau_ps;
    elapsed = $realtime - settled_ps;
    tau_ps = FILTER_R_OHM[corner] * FILTER_CP_F[corner] * 1.0e12;
    target = pump_current(corner, pump_code, pump_up, pump_dn, RING_VP0_V[corner] + vp_delta) * FILTER_R_OHM[corner];
    vp_delta = target + (vp_delta - target) * $exp(-elapsed / tau_ps);
    if (vp_delta > RING_VDD_V[corner] - RING_VP0_V[corner])
      vp_delta = RING_VDD_V[corner] - RING_VP0_V[corner];
    if (vp_delta < -RING_VP0_V[corner])
      vp_delta = -RING_VP0_V[corner];
    settled_ps = $realtime;
  endtask

  // Look up the ring frequency at vp's hold value
  // The period is interpolated between fine 0 and 63 of the band by the fine table's shares. The band's
  // offset from the fine band is scaled in period, and its fine span is kept.
  function automatic real ring_at(input int c, input int code_band, input int code_fine, input real scale);
    /* verilator no_inline_task */
    real offset;
    real fast_period;
    real slow_period;
    offset = (scale - 1.0) * (1.0 / RING_FAST_HZ[c][code_band] - 1.0 / RING_FAST_HZ[c][RING_FINE_BAND[c]]);
    fast_period = 1.0 / RING_FAST_HZ[c][code_band] + offset;
    slow_period = 1.0 / RING_SLOW_HZ[c][code_band] + offset;
    return 1.0 / (fast_period + (slow_period - fast_period) * RING_FINE_SHARE[c][code_fine]);
  endfunction

  // Look up vp's share of the ring frequency
  // Each search-end band has its own share over the vp sweep. Between them the share is interpolated in band
  // code, and beyond the outermost the nearest is held.
  function automatic real vp_share(input int c, input int code_band, input real vp);
    /* verilator no_inline_task */
    int  k;
    int  j;
    real weight;
    real band_weight;
    real lower;
    real upper;
    vp_point(c, vp, k, weight);
    j = 0;
    while (j < 2 && code_band > RING_VP_BAND[c][j + 1])
      j++;
    if (code_band <= RING_VP_BAND[c][0])
      band_weight = 0.0;
    else if (code_band >= RING_VP_BAND[c][3])
      band_weight = 1.0;
    else
      band_weight = real'(code_band - RING_VP_BAND[c][j]) / real'(RING_VP_BAND[c][j + 1] - RING_VP_BAND[c][j]);
    lower = RING_VP_SHARE[c][j][k] * (1.0 - weight) + RING_VP_SHARE[c][j][k + 1] * weight;
    upper = RING_VP_SHARE[c][j + 1][k] * (1.0 - weight) + RING_VP_SHARE[c][j + 1][k + 1] * weight;
    return lower + (upper - lower) * band_weight;
  endfunction

  // Add the shift and vp's tuning
  function automatic real ring_hz();
    real base;
    real tuning;
    base = ring_at(corner, int'(band), int'(fine_latched), band_scale);
    tuning = vp_share(corner, int'(band), RING_VP0_V[corner] + vp_delta) - 1.0;
    if (tuning > reach)
      tuning = reach;
    if (tuning < -reach)
      tuning = -reach;
    return base * (1.0 + shift) * (1.0 + tuning);
  endfunction

  // Run the ring
  /* verilator lint_off ZERODLY */
  initial begin
    forever begin
      settle_vp();
      #(0.5e12 / ring_hz());
      ring = ~ring;
    end
  end
  /* verilator lint_on ZERODLY */

  // Latch the fine code after the falling reference edge
  always @(negedge ref_clk)
    fine_latched <= fine;

  // Divide by 2, held high by restart
  always @(posedge ring or posedge restart) begin
    if (restart)
      clk_half <= 1'b1;
    else
      clk_half <= ~clk_half;
  end

  // Divide by M = 6 + m, held with fb high
  // The first rising fb edge after a release comes exactly M clk_half edges later.
  always @(posedge clk_half or posedge restart) begin
    logic [3:0] next;
    if (restart) begin
      count <= 4'd0;
      fb <= 1'b1;
    end else begin
      next = count == 4'(5 + m) ? 4'd0 : count + 4'd1;
      count <= next;
      fb <= next < 4'((6 + int'(m)) / 2);
    end
  end

  always @(fb)
    fb_edge_ps = $realtime;

  // Tri-state PFD with a delayed reset
  // Delay one input by the PFD's offset
  // A positive offset delays the reference input and a negative one the feedback input, since a delay can't
  // be negative.
  /* verilator lint_off ZERODLY */
  always @(ref_clk)
    ref_delayed <= #(PFD_OFFSET_S[corner] > 0.0 ? PFD_OFFSET_S[corner] * 1.0e12 : 0.0) ref_clk;

  always @(fb)
    fb_delayed <= #(PFD_OFFSET_S[corner] < 0.0 ? -PFD_OFFSET_S[corner] * 1.0e12 : 0.0) fb;
  /* verilator lint_on ZERODLY */

  always @(up or dn)
    both <= #(PFD_RESET_PS) up && dn;

  // Enable the PFD a clock-to-output delay after the reference edge
  // pfd_en rises on the release edge, and with no delay the PFD would take that same edge as its first.
  always @(pfd_en)
    pfd_enable <= #(ENABLE_DELAY_PS) pfd_en;

  assign pfd_reset = !pfd_enable || both;

  always @(posedge ref_delayed or posedge pfd_reset) begin
    if (pfd_reset)
      up <= 1'b0;
    else
      up <= 1'b1;
  end

  always @(posedge fb_delayed or posedge pfd_reset) begin
    if (pfd_reset)
      dn <= 1'b0;
    else
      dn <= 1'b1;
  end

  // Switch the pump current
  always @(up or dn or pump) begin
    settle_vp();
    pump_up = up;
    pump_dn = dn;
    pump_code = int'(pump);
  end

  // Sample fb after the aperture delay
  // A decision of 1 means the feedback edge came first. fb holds each level for over 1.7 ns, so only
  // its latest edge can lie between the sampling instant and now.
  initial begin
    forever begin
      real instant;
      real offset_ps;
      @(posedge ref_clk);
      offset_ps = SAMPLER_OFFSET_S[corner] * 1.0e12;
      instant = $realtime + offset_ps;
      /* verilator lint_off ZERODLY */
      if (offset_ps > 0.0)
        #(offset_ps);
      /* verilator lint_on ZERODLY */
      decision = fb_edge_ps <= instant ? fb : !fb;
    end
  end

  // Retime the decision on the falling edge
  always @(negedge ref_clk)
    early <= decision;

endmodule
