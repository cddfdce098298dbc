# Model loop

The model loop is the behavioural closed loop of Slotune in ngspice. A Verilog-A ring driven from tables
measured at the corner, XSPICE dividers, detector and fine decoder, and a pump and filter from the measured
currents and values surround the controller and its C driver, which run in Verilator through d_cosim. The
model bench (`benches/model.py`) measures the tables and then calls `slotune.model_loop.run(corner, tables,
folder)`, which runs every scenario of the loop at that corner and returns the figures of the cold start, the
relock and the failure flag.

## Tables

The model bench measures every table at its corner on transistors, with the corner's header and netlist,
before it runs the loop. The ring runs use `benches/model_ring.sp`, where each band and fine line is driven
through 300 Ω from a stepped source and vp sits on the loop's own filter, so one transient steps through many
settings. A current into the filter moves vp where a run needs it, as the pump does in the loop. Each run has a
step of at most 4 ps and spends its first nanoseconds (4 at tt, 8 at ss, 3 at ff) on the ring's start-up.

Note that vp must never be held through a low impedance while the ring is read. The varactors couple the
ring's common-mode harmonics into vp, and on the filter vp carries about ±40 mV of ripple at the ring's
frequency. Driven through 300 Ω with 150 fF, as it once was, vp carried ±18 mV and the ring ran 0.22% (4.5 fine
codes) faster at tt than in the loop.

| Table | Measurement |
|---|---|
| `vp0_v`, `r_ohm`, `icp_a` | operating points of the filter and of the pump at each of its 16 codes (`benches/model_pump.sp`) |
| `pump_vp_a` | source (up) and sink (dn) current of codes 4, 6, 8, 10, 12 and 15, with the pump's output swept from 0 V to the supply in 5 mV steps, at each point of `vp_sweep_v` |
| `band_hz` | fine 0 and 63 of every 32nd band in one run, then the trial bands of the four searches and two bands either side of each search's end in two runs, 2.2 periods a setting after the oscillator bench's waits |
| `fine_hz_by_band` | every fine code of each search's end band, 0.2 ns after its lines step and for two periods, in one run a band |
| `fine_hz` | the table of `fine_band`, the end band of N = 16 |
| `ring_vp_hz` | each search's end band at fine 32 at every point of `vp_sweep_v`, from ramps of vp at the end of the band's run |
| `kv_by_band_hz_per_v`, `kv_hz_per_v` | the slope of each end band's ramp at `vp_hold_v` |
| `cp_f`, `tau_s` | a current step into vp and back with the ring running (`benches/model_filter.sp`) |
| `pfd_offset_s`, `sampler_offset_s` | the PFD's charge zero and the sampler's aperture, in their own benches' decks and, for the sampler, with its bench's step bounds |

The points of `vp_sweep_v` lie every 25 mV from 0 V, with two more 10 mV inside either rail and the rail
itself, where the pump's output devices leave saturation. A swept code must give at vp0 the current of its
own operating point within 2%.

Each fixed setting is read after its wait. The band table takes the mean frequency of the whole periods between
rising edges of n1, and the fine table a least-squares line through every rising and falling crossing of n1 in
the window. Each reading also takes the mean of vp over the span of its crossings. With no current into it, the
filter holds vp a little below its divider value while the ring runs (`vp_rest_v`, 0.3486 V at tt). The whole
loop holds vp at the divider value in lock, so `vp_hold_v` is `vp0_v`, and every band and fine reading is moved
to it with its band's gain there, or for a band without a ramp the gain interpolated between the end bands. The
first search moves its readings with a gain of 20 %/V, before the end bands' gains are known. Against a run at
2 ps the fine table's steps scatter by 0.12 LSB rms, and the ring reads about 450 ppm slow. The fine lines come
from the decoded table rather than the fine decoder, whose own bench checks it.

The ramps run at fine 32 after the band's fine table. The current into the filter takes vp from vp0 up past the
supply, holds it for 1 ns, takes it down past 0 V, holds it again and takes it back up past vp0, at about
150 mV/ns. Every whole period of n1 on the ramps, from rising crossing to rising crossing and from falling to
falling, gives a sample of its mean vp, its frequency and vp's rate of change. The ring's frequency lags vp on
a ramp (about 0.06% slow on a rising ramp at 100 mV/ns and as much fast on a falling one), so the lag is taken
in proportion to the rate and removed, with its factor fitted where both directions pass. Each point then takes
a least-squares quadratic through the samples within 50 mV of it. The filter can't pull vp's mean much below
5 mV, because the ripple then forward-biases the varactors' junctions, so the point at 0 V may lie up to 15 mV
beyond the samples. At band 48 and tt the table agreed within 150 ppm with vp held by a current alone for 5 ns
at each of ten levels, and the ramp agrees with the fine table at fine 32 within 400 ppm at every end band (the
bench fails beyond 0.1%).

The CPU time of each ring run is its analysis time in the log. In a `signoff sim` run at tt with the same bench
at ss beside it (eight simulations on the eight cores), the stages took, in CPU-seconds:

| Stage | CPU-seconds |
|---|---|
| pump operating points and sweeps | 28 |
| coarse bands, search bands (two runs and a second pass of two) | 89, 156 |
| end band of N = 16 (fine table and ramps) | 103 |
| the other three end bands, after the recheck | 109, 127, 137 |
| filter step | 53 |
| PFD offset, sampler offset | 75, 33 |
| model loop, six runs | 34 |
| jitter estimate | 173 |

The bench took 1,117 CPU-seconds at tt and 1,119 at ss in that run. The end band of N = 16 is measured first,
and the other end bands only after the recheck with its shape, because a target at the boundary of two bands
can move its end, and a band measured before the recheck could then go unused.

## Ring

The ring is four parts of `model/ring_model.sp`, since OpenVAF compiles no table look-up:

| Part | Form | Function |
|---|---|---|
| `ring_decode` | Verilog-A | band code from band[7:0], fine cell count from the c, w, r and s lines |
| `ring_period` | XSPICE `table2d` model of `ring_period.tbl` | period in ns at every fine count (0 to 63) and band code (0 to 255), with vp at `vp_hold_v` |
| `ring_vp` | XSPICE `table2d` model of `ring_vp.tbl` | frequency as a share of its value at `vp_hold_v`, at every point of the vp sweep and every band code |
| `ring_table` | Verilog-A | frequency from the period, the share and shift, integrated into the phase of n1, n2 and n3 |

The decoder counts the cells exactly as the bank fills them. Odd columns (c0, c2) switch on w and (c or r),
even columns on w and (c or not r), and the last column has no cell on r0, so the count follows the fine
decoder's lines through every row change and single-cell step. A line in transition counts in part.

Both tables are written for each run from `model_tables.json` into the run folder. Between measured bands the
period at fine 0 and 63 is interpolated linearly in the band code. The fine tables give the shape of each band,
which is the period at each code as a share of the span from code 0 to 63. Every band with a fine table of its
own (`fine_hz_by_band`, the end band of each search) keeps its measured shape. Between those bands the shape is
interpolated linearly in the band code, and beyond the outermost of them it is held. The shape is applied to
the band's span, so each code's step keeps its measured size relative to the span. The table model
interpolates bilinearly, so with vp at `vp_hold_v` and no shift the ring runs at exactly the tables' frequency
at every measured band and fine code.

The ring follows vp as measured from rail to rail (`ring_vp_hz`, the frequency at fine 32 over the vp sweep at
each search's end band). Each band's frequencies are divided by its own frequency at `vp_hold_v`, the vp at
which the band and fine tables were read, and the share is therefore exactly 1 there. Between measured bands the
shares are interpolated linearly in the band code and held beyond the outermost, and a band's share applies
to all of its fine codes. In vp the table interpolates linearly between the sweep's points. The `shift` input
scales the whole frequency, which is how the relock scenario moves the ring and how the unreachable target is
made.

Every code axis of the table files ends with one more point that repeats the last code, and the vp axis has a
point 1 V beyond each end of the sweep that holds the end value. The table model reads the point after its
input even when the input sits on the last point, and it gives no output at all outside its range.

Each time step of the ring ends at most 0.2 ps past the next crossing of n3 that its present frequency
predicts, rising or falling, so the ring takes two or three time points a cycle. The bridge into the divider
acts at the first time point past the crossing, so the feedback edge stays within about 0.2 ps of the ring's
phase, plus what the frequency changes within the step (about 0.1 ps for a change of 0.1%). The deck's own
bound of 200 ps only covers the start. The integration method is trap. With steps of a fiftieth of a cycle
the six loop runs took about 350 CPU-seconds a corner, against about 70 with these steps.

Note that the XSPICE `pwl` model can't carry these tables. It limits the change of its input to 30% of a
segment per Newton iteration, so a band step of 16 or more codes during the search needs more iterations
than a time step allows, and the step collapses (timestep too small).

## Blocks

The XSPICE blocks are in `benches/model_loop_blocks.sp`, with every delay given in picoseconds.

| Block | Model |
|---|---|
| `ref_buf_model` | bridge from the 250 MHz reference source, which has 20 ps edges with a time point on each crossing |
| `div2_model` | toggle flip-flop set by restart, so its first rising edge comes two ring periods after the release |
| `divm_model` | count of M = 6 + m clk_half edges, cleared by restart, with fb set by restart and high for floor(M/2) clk_half periods |
| `pfd_model` | tri-state PFD of two flip-flops, reset 20 ps after both are high, held in reset while pfd_en is low |
| `sampler_model` | flip-flop sampling fb on ref_clk, retimed on the falling edge |
| `fine_decoder_model` | meander decode of the fine code, latched on the falling edge of ref_clk |
| `pump_model` | source and sink currents at every vp of the sweep and pump code (XSPICE `table2d` models of `pump_source.tbl` and `pump_sink.tbl`), switched by up and dn in the Verilog-A `pump_table` |
| `filter_model` | divider from the supplies with the measured Thevenin resistance and vp0, and the total capacitance on vp |

The first feedback edge after a release comes on the 2M-th rising ring edge, counting the first edge after the
release as edge 1. The PFD's and the sampler's measured offsets are delays of their reference input (or of
fb, when an offset is negative), so that each detector's zero sits where it was measured. The filter's R and
Cp are the corner's measured values, so they are passed into the deck divided by the corner's rscale and
cscale.

The pump's currents follow vp as measured (`pump_vp_a`, the up and dn currents over the vp sweep at a few
codes), and each falls to zero towards its own rail where its output devices leave saturation. Each measured
code's currents are divided by their value at vp0, and these shapes are interpolated linearly in the code
between the measured codes and held beyond them. Each code's shape is then scaled to its current at vp0
(`icp_a`), which up and dn share. Their mismatch is left out because the PFD's measured offset already holds
it. A code in transition takes a share of both neighbours. The tables hold µA to keep their output nodes far
above the solver's voltage tolerance.

## Controller

The controller (`rtl/slotune_ctrl.sv`) and the driver run in `build/cosim/slotune_cosim.so`, which `make
cosim` builds. The run copies it into its folder first. The driver's scenario and ratio are tied through
bridges and read when rst_n rises. Its marker output steps the ring by `shift_step` in the relock scenario.

The controller's outputs follow the reference edge by 50 ps, which is the clock-to-output delay of the kit's
DFFHQNx1 flip-flop at tt with a light load (47 to 60 ps in its timing view). The delay matters where the
controller raises pfd_en on the edge that releases restart. The PFD must not see that edge, because the first
feedback edge only comes one reference period later. With a 1 ps delay the enable arrived ahead of the edge,
which the PFD then answered with an up pulse of a whole cycle, driving vp to the rail and slipping a cycle.

## Runs

Each run is a deck of its own in a subfolder of the run folder, with its own `.spiceinit`, and is bounded
by its model time. Three runs go at a time. At tt a cold start takes about 5 CPU-seconds, the relock run
about 8 and the unreachable run about 3.

| Run | Scenario | Model time | Figure |
|---|---|---|---|
| `cold_n12` to `cold_n18` | cold start at N = 12, 14, 16 and 18 | 3.2 µs | `cold_lock_us`, `cold_worst_n` |
| `relock` | cold start at N = 16, cold start at N = 14, relock to N = 16 with the ring 10 fine codes slower | the N = 16 and N = 14 cold-start lock times and 2.5 µs | `relock_us` |
| `unreachable` | cold start at N = 18 with the ring table scaled so that band 0 at fine 0 runs at 0.9 of 4.5 GHz with vp at the supply | 2 µs | `fail_flag` |

The figures are measured from the controller's event record (`events.vcd`, written by `eprvcd`):

| Figure | Measurement |
|---|---|
| `cold_lock_us` | time from the first rise of busy to the first rise of lock after it, worst of the four ratios (`cold_worst_n`), when lock then stays high, fail stays low and every 20-cycle window of the phase error from the rise of lock has a mean magnitude under 10 ps, to the end of the run |
| `cold_window_ps` | the worst of those windows over the four ratios |
| `relock_us` | time from the rise of the driver's marker (the relock write) to the last reference edge of the first 20-cycle window whose mean phase error magnitude lies within 10 ps, with every later window within it as well, when lock rises again after the marker and then holds as in a cold start |
| `relock_window_ps` | the worst 20-cycle mean phase error magnitude from the second rise of lock to the end of the relock run |
| `fail_flag` | 1 when the failure flag rose from the end-band count and the driver's error code was 1 (calibration) when it finished, else 0 |
| `fail_us` | time from the first rise of busy to the rise of fail |
| `relock_move_codes` | fine code at the end of the relock run less the code stored at N = 16 |

The phase error is the rising feedback edge less the nearest rising reference edge, both taken at the
detector's inputs, so a late (slow) feedback edge is positive. The runs' nominal step is 0.5 ns, so that
`eprvcd` writes event times in femtoseconds; from a step of 1 ns up it truncates them to whole picoseconds. A
window's figure is the mean of
the error's magnitude over its 20 cycles, so a loop that still rings about zero reads the size of its swing
(±20 ps reads 20 ps), and a static offset reads its own size. A window that holds a reference edge without
a feedback edge within half a period counts as outside the limit.

The lock must be seen to hold. A cold start gives a time of `inf` when its lock flag never rises, falls again
after its first rise, or rises with fewer than 20 reference edges left in the run, when its fail flag is raised
at any time after busy rises, or when any 20-cycle window from the rise of lock to the end of the run has a mean
error magnitude of 10 ps or more. The relock gives `inf` in the same cases counted from the marker, since lock
falls when the driver writes the relock and must rise again, and also when the phase error has not settled by
the end of its run. An unknown level of either flag counts as neither high nor low. The bench log gives the
reason for every `inf`. Each cold start runs 3.2 µs, so a lock within the 3 µs limit is shown holding for at
least 0.2 µs, and the relock run goes on about 2 µs past the relock write.

The unreachable target must fail by the end-band count. `fail_flag` is 0 unless pfd_en stays low from the
first rise of busy to the rise of fail (the loop never closed, so neither the saturation check nor the timeout
raised it), the codes at that rise are band 0 fine 0 or band 255 fine 63, the rise comes before the
controller's timeout of 2048 reference cycles, fail stays high to the end of the run, and the driver ends with
error code 1. The search and the end-band count take 342 reference cycles, so the flag rises about 1.37 µs
after the start.

In the clean-clone continuous-integration run of 1210330, with every reference crossing on a time point, the
worst 20-cycle window after lock was 1.54, 2.50 and 1.39 ps at tt, ss and ff in the cold starts
(`cold_window_ps`) and 0.58, 0.88 and 0.76 ps in the relock (`relock_window_ps`). Before that repair every
window read about 4 ps (4.0 to 4.2 ps in the run of 45213d5). The model's detector and sampler carry the offsets
that the model bench measured on the schematic at the corner, not a mismatch seed's. The detector bench's worst
static phase over its 8 mismatch seeds in the same run was 1.49, 2.00 and 0.97 ps at tt, ss and ff. Added to
the model's worst window, the worst case, ss, reads 4.5 ps, which leaves 5.5 ps of the 10 ps that relock_time
and cold_start require to hold.

### Reference edges

The reference bridge acts at the first time point past its threshold, and a source ramp has time points at its
corners only. With a plain 20 ps ramp, ref_clk therefore came 1 to 11 ps after the true crossing, scattered at
random by the ring's time points. The lock's error then followed that scatter, and every 20-cycle window after
lock read about 4 ps. Each reference edge is now made of two 10 ps ramps from two pulse sources in series. The
corner between them lies on the crossing, 1 mV past the threshold, because the bridge takes a level equal to its
threshold as low. ngspice puts a time point on every source corner, so each edge reaches ref_clk exactly one
bridge delay after its crossing.

Each run checks its own record. The rising and the falling ref_clk edges must each agree modulo the reference
period within 0.5 ps (`model_loop.check_reference`), or the run fails. In a `signoff sim` run of the model bench
at tt with these edges, the edges agreed within 26 fs, and the worst window after lock read 1.54 ps in the cold
starts and 0.58 ps in the relock.

Each run writes `NAME_history.txt` in its folder, with one row a reference edge: the time, the phase error and
the controller's codes and flags. The N = 16 cold start is plotted to `cold_start_n16_CORNER.png` in the run
folder (phase error, band and fine code against time, with the lock flag marked).

## Python loop model

`slotune/loopmodel.py` holds the loop's equations as a cycle-by-cycle (z-domain) model, and the model bench
evaluates it from its own measurements at each ratio, with the band that the search ends on and the pump code
that the controller's map gives that band.

| Path | Model |
|---|---|
| proportional | the charge Icp·t_e that the pump puts on R parallel to Cp once a cycle, through Kv, averaged over the cycle; f_c = Icp·R·Kv / (2πN) |
| integral | one decision a cycle, with the sampler's gain K (mean decision for each second of phase error), stepping the accumulator by 2^−F codes |
| delays | the decision is read one cycle after the edge, and the decoder writes the code half a cycle later |

Icp is the measured current of the pump code, R and Cp come from the filter's step response, Kv from the ring
at the band's end of search, and the LSB from that band's fine span. The closed-loop response gives the
bandwidth (the first −3 dB point above the peak) and the peaking at the tracking gear, and the poles are
checked inside the unit circle.

The sampler's gain depends on what it sees, so the model takes it over a range. With the sigma-delta's dither
alone, whose phase spreads evenly over one LSB·T_ref, K = 2 / (LSB·T_ref). With random phase noise of rms σ and
no dither, K = √(2/π) / σ. The model evaluates each ratio at five gains spread evenly in log between these two
ends, both included, and reports the worst over the ratios and gains. σ comes from the jitter estimate at the
same corner (see "Jitter estimate", section "Sampler's phase error"). It is estimated at N = 16 and applied at
every ratio. Note that σ depends on the loop's bandwidth, which depends on the gain, so σ is computed in the
loop at the dither's gain. A higher gain strengthens the integral path and moves its zero up, so both the
peaking and the bandwidth rise with it. The highest peaking and bandwidth are therefore found at the top of the
range and the lowest bandwidth at its bottom.

| Figure | Meaning |
|---|---|
| `bw_min_mhz`, `bw_max_mhz`, `peaking_max_db` | lowest bandwidth, highest bandwidth and highest peaking over the four ratios and the gain range |
| `bw_min_ratio`, `bw_min_gain_per_ps` (and the same for the other two) | the ratio and the gain that set each |
| `gain_nN_low_per_ps`, `gain_nN_high_per_ps` | the ends of ratio N's gain range |
| `bw_nN_mhz`, `peaking_nN_db` | ratio N at the low end |
| `bw_nN_high_gain_mhz`, `peaking_nN_high_gain_db` | ratio N at the high end |
| `tracking_gear` | the gear F of the model |

### Tracking gear

The accumulator has 10 fraction bits, so gear F moves the fine code by 2^−F a decision, 1/1024 of a code at
F = 10. A finer gear lowers the peaking and, more slowly, the bandwidth. The tracking gear is the finest gear
that keeps at least a fifth of each allowance over every corner, ratio and gain: the bandwidth's in log
frequency over 7 to 21 MHz, and the peaking's below 2 dB. This is F = 10, whose least margin (22.5%) is the
lowest bandwidth, at ss and N = 14. F = 9 would keep 26%, but with twice the top gain, which the
cycle-by-cycle run below reaches near half a code when σ falls to 0.1 ps, it would peak at 1.66 dB, as F = 8
does at the top gain. At F = 10, N = 12 peaks at 0.98 dB (tt), 1.11 dB (ss) and 0.52 dB (ff) with 3.8 times its
nominal gain.

The table gives the bandwidth in MHz over the gain range and the highest peaking in dB at each corner and ratio,
from the model bench's tables and σ of each corner (schematic netlist, 0.15 fF of wire) in the clean-clone
continuous-integration run of 45213d5, through `python3 -m slotune.loopmodel` on the three tables.

| Corner | N | F = 8 | F = 9 | F = 10 |
|---|---|---|---|---|
| tt | 12 | 10.91 to 11.53, 1.53 | 10.34 to 10.66, 0.82 | 10.05 to 10.21, 0.44 |
| tt | 14 | 11.75 to 12.56, 1.54 | 11.24 to 11.66, 0.82 | 10.98 to 11.19, 0.44 |
| tt | 16 | 11.88 to 12.86, 1.66 | 11.37 to 11.88, 0.89 | 11.11 to 11.37, 0.47 |
| tt | 18 | 13.14 to 14.18, 1.55 | 12.70 to 13.24, 0.82 | 12.48 to 12.75, 0.44 |
| ss | 12 | 10.23 to 10.49, 1.38 | 9.60 to 9.73, 0.75 | 9.27 to 9.34, 0.40 |
| ss | 14 | 9.96 to 10.44, 1.64 | 9.30 to 9.56, 0.89 | 8.97 to 9.10, 0.48 |
| ss | 16 | 11.84 to 12.38, 1.31 | 11.33 to 11.61, 0.70 | 11.07 to 11.21, 0.37 |
| ss | 18 | 12.28 to 12.90, 1.32 | 11.80 to 12.12, 0.70 | 11.55 to 11.72, 0.37 |
| ff | 12 | 15.97 to 16.54, 0.99 | 15.65 to 15.94, 0.52 | 15.50 to 15.64, 0.27 |
| ff | 14 | 15.69 to 16.47, 1.16 | 15.37 to 15.76, 0.61 | 15.20 to 15.40, 0.32 |
| ff | 16 | 15.40 to 16.39, 1.35 | 15.06 to 15.57, 0.71 | 14.89 to 15.15, 0.37 |
| ff | 18 | 15.55 to 16.71, 1.47 | 15.22 to 15.81, 0.77 | 15.05 to 15.35, 0.40 |

`python3 -m slotune.loopmodel A.json B.json ...` reads the model tables of several corners, each with the
`sampler_sigma_s` that the model bench adds after the jitter estimate. It searches the pump map's offset and
slope for the widest least margin to the bandwidth and peaking limits over every corner, ratio and end of the
gain range, chooses the tracking gear, and prints each corner's figures at that gear and the two coarser ones.

## Sampler gain

`slotune/sampler_loop.py` runs the loop cycle by cycle to check the gain range. It is a script run outside
continuous integration (`python3 -m slotune.sampler_loop tests/cases/model_tables_tt.json`, 10 CPU-seconds),
and `tests/test_sampler_loop.py` runs short forms of it.

Each reference cycle, the sampler decides on the sign of the phase error plus a Gaussian sample of rms σ from
a seeded generator. The decision steps an accumulator with 10 fraction bits by the gear's step. A first-order
sigma-delta adds the fraction to a remainder every cycle and carries into the fine code, which reaches the
ring after the register and decoder delays. The pump's charge, in proportion to the phase error, decays on R
parallel to Cp, and the feedback edge moves by T_ref times the frequency change as a share of the output
frequency. These are the loop's equations at N = 16. The target frequency lies a share of one fine code (the
lock point) above a whole code. A sine with a period of 29.3 cycles (8.5 MHz, near the bandwidth) moves the
reference edges, with an amplitude of a fifth of the larger of σ and the dither's rms (LSB·T_ref/√12). The
effective gain is the ratio of the decisions' component at that frequency to the phase error's, over 2^17
cycles after 4096 cycles of settling, with seed 11. The noise is independent from cycle to cycle and enters
the decision only, which gives √(2/π)/σ exactly once the dither is gone.

With the tt tables of `tests/cases/model_tables_tt.json` (LSB 463 ppm, dither 1.852 ps, 2/(LSB·T_ref) =
1.080 /ps, F = 10), the effective gain in /ps was as follows:

| σ (ps) | √(2/π)/σ | 0.01 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 |
|---|---|---|---|---|---|---|---|
| 0.1 | 7.979 | 2.915 | 1.069 | 1.955 | 1.331 | 1.988 | 4.362 |
| 0.2 | 3.989 | 2.833 | 1.206 | 1.655 | 1.729 | 1.941 | 3.217 |
| 0.4 | 1.995 | 1.726 | 1.248 | 1.269 | 1.502 | 1.541 | 1.899 |
| 0.6 | 1.330 | 1.237 | 0.991 | 1.054 | 1.160 | 1.191 | 1.301 |
| 1.0 | 0.798 | 0.789 | 0.731 | 0.716 | 0.751 | 0.750 | 0.791 |

The columns are the lock points in codes. One point scatters by about 3% between seeds at 2^17 cycles, and by
about twice that in the unit test's runs of 2^15 cycles. At σ of 0.4 and 0.6 ps, which bracket the estimates
at tt and ss (0.37 and 0.57 ps), every gain lies under √(2/π)/σ, and the lowest lies 8% under 2/(LSB·T_ref). The gain is highest where the lock point lies near a whole code or half a code, because
the sigma-delta's phase pattern then collapses to one or two points. With less noise the gain climbs to 3 to
4.4 /ps at those lock points, still under √(2/π)/σ. At σ = 1 ps the noise and the dither add, and the gain
falls up to 10% below both ends of the range. A gain that low lowers the lowest bandwidth (ss, N = 12) by
0.4%, and no corner's σ comes near it. At twice the top of each ratio's range the model gives at most 0.89 dB
of peaking and 13.3 MHz at tt, and 0.90 dB and 12.1 MHz at ss, on the model bench's tables of those corners.

The unit test that checks the tt tables at σ = 0.4 ps with 2^15 cycles is a listed miss: at a lock point of
half a code it reads 2.10 /ps, 5% over √(2/π)/σ, where the run of 2^17 cycles above reads 1.899 /ps.

## Phase step against the transistors

The loop bench checks the model loop against the whole transistor loop on the same phase step at every corner
(row model_agreement, figure `loop.agreement_pct`). The transistor run starts in lock at the corner's N = 16
band through a preset relock (band, the fine code nearest the measured lock code, and the controller's pump
code), with vp at the filter's divider value and its first compared feedback edge about 70 ps late, and runs ten
reference cycles. `slotune.model_step.run(corner, folder, transistor)` takes that run's record:

| Field | Contents |
|---|---|
| `band`, `preset`, `pump_code` | the preset relock's band, fine code and pump code |
| `lock_code` | fine code, with its fraction, at which the transistor ring runs at 4.0 GHz |
| `start_s`, `errors_s` | the first compared phase error (late positive) and the 11 errors from it on |
| `fine` | the fine code at each of those cycles |
| `fitted` | the transistor ring's fit at the corner (`slotune.ringfit.fit`) |

The model is built at the same corner from its own measurements. The pump's currents at every code and over vp,
the PFD's and sampler's offsets (`slotune.model_inputs`, the functions that the model bench uses) and the
filter's step response (`slotune.ringfit.filter_run`) are measured on transistors (137 to 160 CPU-seconds in the
continuous-integration run of 1210330). The
ring table is the one-band table of the fit, as in the settling run, and its shift puts the model's lock at the
transistors' lock code with vp at the measured divider value. The driver's preset inputs start the same relock.

The model is deterministic, so its start is placed by runs rather than inside one run. A probe run with regular
reference edges gives where the first feedback edge falls. Every reference edge from the first compared one on
is then moved so that the first error equals the transistors', and the run is repeated with the remaining
difference until the two agree within 1 ps. The pump's first pulse moves the feedback edge a little when the
reference edge moves, which is why more than one placed run can be needed. Every reference crossing sits on a
time point, as in the cold starts, and the check of the edges' spread covers the regular and the moved edges
apart.

The agreement is the worst difference between the model's and the transistors' errors over the ten cycles after
the first, as a percentage of the transistors' first error. The record of either run must hold 11 finite
errors, and a first error of zero fails the comparison.

`slotune.model_step.python_step` gives the Python loop model's answer to the same start, cycle by cycle. The
sampler decides on the sign of the error less its offset, the accumulator steps at the preset relock's gear, and
the pump's charge, the register and the decoder act as in "Sampler gain". The preset relock acquires at F = 2 and
moves to F = 4 on the second turn of the accumulator's integer part (the quiet count needs 32 decisions, more
than the run has), so the model switches gear there too. `slotune.model_step.plot` draws the three records in
picoseconds against the reference cycle.

To run the comparison outside signoff on a record saved as JSON, with the corner's `SIGNOFF_*` variables set as
signoff sets them:

```
python3 -m slotune.model_step transistor.json build/model_step
```

In the continuous-integration run of 1210330 the loop bench gave an agreement of 4.15, 14.67 and 8.83% at tt,
ss and ff (row model_agreement, at most 20%), and the Python loop model 7.56, 24.85 and 9.69% against the same
transistor runs. The model's first error landed within 0.02 ps of the transistors' after two placed runs at
each corner, and the fine codes of the model and the transistors agreed at every cycle. At ss the transistor
loop takes the step back more slowly than both models (12.7 ps left after ten cycles, against 2.4 ps in the
model loop).

![Phase step at tt](plots/phase_step_tt.png)

The plot shows the transistor run, the model loop and the Python loop model at tt, from the loop bench in the
same run.

## Running it alone

The model bench runs the loop at the end of its measurements. To run it outside signoff on a tables file
(the corner and supply are taken from the file, and the corner's rscale and cscale are options), build the
controller model and give the file and a run folder:

```
make cosim
python3 -m slotune.model_loop tests/cases/model_tables_tt.json build/model_loop
```

`make model-loop` does the same on that file, which holds the tables that the model bench measured at tt
(schematic, 0.15 fF of wire). The logic bench's ring tables are generated from the same file.
