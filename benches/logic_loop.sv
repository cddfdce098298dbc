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

  `include "ring_tt.svh"

  localparam real PFD_RESET_PS = 16.0;
  localparam real PFD_OFFSET_PS = PFD_OFFSET_S * 1.0e12;
  localparam real SAMPLER_OFFSET_PS = SAMPLER_OFFSET_S * 1.0e12;
  localparam real FILTER_TAU_PS = FILTER_R_OHM * FILTER_CP_F * 1.0e12;

  // Relative frequency offset of the ring, set by the bench
  real shift = 0.0;

  // Largest relative change of the ring's frequency that vp gives, set by the bench
  // The varactor term is linear in vp up to the rails, where it moves the ring by about 8%. A smaller
  // reach lets a step of the ring beyond it make the loop slip, as vp at its rail does in the model loop.
  real reach = 1.0;

  // Scale of every band's period offset from the fine band, set by the bench
  // It multiplies the ring's band step against GAIN's fine codes per band step.
  real band_scale = 1.0;

  real vp_delta = 0.0;
  real current_a = 0.0;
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
  logic pfd_reset;
  logic decision = 1'b0;

  initial begin
    fb = 1'b1;
    early = 1'b0;
  end

  // Advance vp to now
  // The pump drives the filter's Thevenin resistance in parallel with Cp, and vp stays within the rails.
  task automatic settle_vp();
    real target;
    real elapsed;
    target = current_a * FILTER_R_OHM;
    elapsed = $realtime - settled_ps;
    vp_delta = target + (vp_delta - target) * $exp(-elapsed / FILTER_TAU_PS);
    if (vp_delta > RING_VDD_V - RING_VP0_V)
      vp_delta = RING_VDD_V - RING_VP0_V;
    if (vp_delta < -RING_VP0_V)
      vp_delta = -RING_VP0_V;
    settled_ps = $realtime;
  endtask

  // Look up the ring frequency at vp's hold value
  // The period is interpolated between fine 0 and 63 of the band by the fine table's shares. The band's
  // offset from the fine band is scaled in period, and its fine span is kept. The scale is an argument,
  // so that the function is pure and Verilator compiles it once instead of at every call.
  function automatic real ring_at(input int code_band, input int code_fine, input real scale);
    /* verilator no_inline_task */
    real offset;
    real fast_period;
    real slow_period;
    offset = (scale - 1.0) * (1.0 / RING_FAST_HZ[code_band] - 1.0 / RING_FAST_HZ[RING_FINE_BAND]);
    fast_period = 1.0 / RING_FAST_HZ[code_band] + offset;
    slow_period = 1.0 / RING_SLOW_HZ[code_band] + offset;
    return 1.0 / (fast_period + (slow_period - fast_period) * RING_FINE_SHARE[code_fine]);
  endfunction

  // Add the shift and vp's tuning
  // The varactor gain relative to f grows with f, since the total capacitance falls as the band rises in f.
  function automatic real ring_hz();
    real base;
    real tuning;
    base = ring_at(int'(band), int'(fine_latched), band_scale);
    tuning = RING_KV_PER_V * (base / RING_REFERENCE_HZ) * vp_delta;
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
  always @(ref_clk)
    ref_delayed <= #(PFD_OFFSET_PS > 0.0 ? PFD_OFFSET_PS : 0.0) ref_clk;

  always @(fb)
    fb_delayed <= #(PFD_OFFSET_PS < 0.0 ? -PFD_OFFSET_PS : 0.0) fb;

  always @(up or dn)
    both <= #(PFD_RESET_PS) up && dn;

  assign pfd_reset = !pfd_en || both;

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
    current_a = PUMP_A[pump] * ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0));
  end

  // Sample fb after the aperture delay
  // A decision of 1 means the feedback edge came first. fb holds each level for over 1.7 ns, so only
  // its latest edge can lie between the sampling instant and now.
  initial begin
    forever begin
      real instant;
      @(posedge ref_clk);
      instant = $realtime + SAMPLER_OFFSET_PS;
      if (SAMPLER_OFFSET_PS > 0.0)
        #(SAMPLER_OFFSET_PS);
      decision = fb_edge_ps <= instant ? fb : !fb;
    end
  end

  // Retime the decision on the falling edge
  always @(negedge ref_clk)
    early <= decision;

endmodule
