# Model loop

The model loop is the behavioural closed loop of Slotune in ngspice. A Verilog-A ring driven from tables
measured at the corner, XSPICE dividers, detector and fine decoder, and a pump and filter from the measured
currents and values surround the controller and its C driver, which run in Verilator through d_cosim. The
model bench (`benches/model.py`) measures the tables and then calls `slotune.model_loop.run(corner, tables,
folder)`, which runs every scenario of the loop at that corner and returns the figures of the cold start, the
relock and the failure flag.

## Tables

The model bench measures every table at its corner on transistors, with the corner's header and netlist,
before it runs the loop. The ring runs use `benches/model_ring.sp`, where each band and fine line and vp are
driven through 300 Ω from stepped sources, so one transient steps through many settings. Each run has a step of
at most 4 ps and spends its first nanoseconds (4 at tt, 8 at ss, 3 at ff) on the ring's start-up.

| Table | Measurement |
|---|---|
| `vp0_v`, `r_ohm`, `icp_a` | operating points of the filter and of the pump at each of its 16 codes (`benches/model_pump.sp`) |
| `band_hz` | fine 0 and 63 of every 32nd band in one run, then the trial bands of the four searches and three bands either side of each search's end in two runs, 2.2 periods a setting after the oscillator bench's waits |
| `fine_hz` | every fine code of the N = 16 band in one run, 0.2 ns after its lines step and for two periods |
| `kv_by_band_hz_per_v` | each search's end band at fine 32, with vp 20 mV below and above vp0 |
| `cp_f`, `tau_s` | a current step into vp and back with the ring running (`benches/model_filter.sp`) |
| `pfd_offset_s`, `sampler_offset_s` | the PFD's charge zero and the sampler's aperture, in their own benches' decks and, for the sampler, with its bench's step bounds |

Each setting is read after its wait. The band table takes the mean frequency of the whole
periods between rising edges of n1. The fine table and Kv take a least-squares line through every rising and
falling crossing of n1 in the window, and Kv takes the mean of vp over exactly the span of those crossings.
Against a run at 2 ps, the fine table's steps scatter by 0.12 LSB rms, and the whole table reads about one LSB
slow, as the band table does at the same step. The fine lines come from the decoded table rather than the
fine decoder, whose own bench checks it.

The CPU time of each stage in a run at tt with other benches on the machine, which can add half to each
figure, was as follows (724 CPU-seconds in all):

| Stage | CPU-seconds |
|---|---|
| pump and filter operating points | 11 |
| coarse bands, search bands | 58, 135 |
| fine table, Kv, filter step | 122, 42, 51 |
| PFD offset, sampler offset | 63, 44 |
| model loop, six runs | 33 |
| jitter estimate (kick transient, frozen points, pump noise) | 165 (108, 52, 5) |

In runs of the same kind the bench took 668 CPU-seconds at ss and 580 at ff, where it makes no jitter estimate.

## Ring

The ring is three parts of `model/ring_model.sp`, since OpenVAF compiles no table look-up:

| Part | Form | Function |
|---|---|---|
| `ring_decode` | Verilog-A | band code from band[7:0], fine cell count from the c, w, r and s lines |
| `ring_period` | XSPICE `table2d` model of `ring_period.tbl` | period in ns at every fine count (0 to 63) and band code (0 to 255) |
| `ring_gain` | XSPICE `table2d` model of `ring_gain.tbl` | varactor gain as a share of the frequency per volt, at every band code |
| `ring_table` | Verilog-A | frequency from the period, gain, vp and shift, integrated into the phase of n1, n2 and n3 |

The decoder counts the cells exactly as the bank fills them. Odd columns (c0, c2) switch on w and (c or r),
even columns on w and (c or not r), and the last column has no cell on r0, so the count follows the fine
decoder's lines through every row change and single-cell step. A line in transition counts in part.

The period table is written for each run from `model_tables.json` into the run folder. Between measured bands
the period is interpolated linearly in the band code. The fine table is measured at one band (`fine_band`),
and its shape (the period at each code as a share of the span from code 0 to 63) is applied to the span of
every band, so each code's step keeps its measured size relative to the span. The table model interpolates
bilinearly, so with vp at vp0 and no shift the ring runs at exactly the tables' frequency at every measured
band and fine code.

The varactor gain enters as a share of the frequency per volt, so the frequency is scaled by
1 + Kv·(vp − vp0). Where the tables hold gains at several bands (`kv_by_band_hz_per_v`), each is divided by
its band's frequency at fine 32 and the shares are interpolated between those bands, held constant beyond
them. Otherwise `kv_hz_per_v` divided by the mean of the fine table serves for every band. The `shift` input
scales the whole frequency, which is how the relock scenario moves the ring and how the unreachable target is
made.

Each time step of the ring ends at most 0.2 ps past the next crossing of n3 that its present frequency
predicts, rising or falling, so the ring takes two or three time points a cycle. The bridge into the divider
acts at the first time point past the crossing, so the feedback edge stays within about 0.2 ps of the ring's
phase, plus what the frequency changes within the step (about 0.1 ps for a change of 0.1%). The deck's own
bound of 200 ps only covers the start. The integration method is trap. With steps of a fiftieth of a cycle the six loop runs
took about 350 CPU-seconds a corner; they now take about 70. The model bench at tt with this ring and its ring
tables at 4 ps gave a cold start of 1.684 µs and a relock of 0.240 µs, against 1.69 and 0.240 µs in the last
continuous-integration run, with the finer steps and ring tables at 2 ps.

Note that the XSPICE `pwl` model can't carry these tables. It limits the change of its input to 30% of a
segment per Newton iteration, so a band step of 16 or more codes during the search needs more iterations
than a time step allows, and the step collapses (timestep too small).

## Blocks

The XSPICE blocks are in `benches/model_loop_blocks.sp`, with every delay given in picoseconds.

| Block | Model |
|---|---|
| `ref_buf_model` | bridge from the 250 MHz reference source, which has 20 ps edges |
| `div2_model` | toggle flip-flop set by restart, so its first rising edge comes two ring periods after the release |
| `divm_model` | count of M = 6 + m clk_half edges, cleared by restart, with fb set by restart and high for floor(M/2) clk_half periods |
| `pfd_model` | tri-state PFD of two flip-flops, reset 20 ps after both are high, held in reset while pfd_en is low |
| `sampler_model` | flip-flop sampling fb on ref_clk, retimed on the falling edge |
| `fine_decoder_model` | meander decode of the fine code, latched on the falling edge of ref_clk |
| `pump_model` | measured current of the pump code (Verilog-A `pump_table`, with the 16 currents as parameters), switched by up and dn |
| `filter_model` | divider from the supplies with the measured Thevenin resistance and vp0, and the total capacitance on vp |

The first feedback edge after a release comes on the 2M-th rising ring edge, counting the first edge after the
release as edge 1. The PFD's and the sampler's measured offsets are delays of their reference input (or of
fb, when an offset is negative), so that each detector's zero sits where it was measured. The pump's current
falls to zero within 50 mV of either rail, where its output devices leave saturation. The filter's R and Cp
are the corner's measured values, so they are passed into the deck divided by the corner's rscale and
cscale.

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
detector's inputs, so a late (slow) feedback edge is positive. `eprvcd` writes event times in whole
picoseconds in runs of this length, so each phase error is rounded to 1 ps. A window's figure is the mean of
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
| integral | one decision a cycle, with the sampler's gain 2 / (LSB·T_ref) for a phase dither as wide as the sigma-delta's LSB toggle, stepping the accumulator by 2^−F codes |
| delays | the decision is read one cycle after the edge, and the decoder writes the code half a cycle later |

Icp is the measured current of the pump code, R and Cp come from the filter's step response, Kv from the ring
at the band's end of search, and the LSB from that band's fine span. The closed-loop response gives the
bandwidth (the first −3 dB point above the peak) and the peaking, at the tracking gear F = 8, and the poles
are checked inside the unit circle. The sampler's gain is taken at the jitter that it sees in a noiseless run,
which is only the dither, so the integral path's zero sits at its highest and the peaking at its worst.

`python3 -m slotune.loopmodel A.json B.json ...` reads the model tables of several corners and searches the
pump map's offset and slope for the widest least margin to the bandwidth and peaking limits over every corner
and ratio.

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
