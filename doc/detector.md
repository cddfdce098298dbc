# Detector bench

The detector bench holds the loop in lock at N = 16 (4.0 GHz) with the PFD, pump, bias, filter, sampler, reference
buffer and bridge buffers in transistors, and the ring as a phase model fitted on the transistor ring at the same
corner. It prints the reference spur (`detector.spur_dbc`, row ref_spur, at most −32 dBc at ss) and the static
phase error (`detector.static_phase_ps`, stretch row static_phase, at most 10 ps) over eight mismatch seeds, and
vp's mean and the pump's net charge in lock, which set the fine code at which the whole loop settles.

## The deck

`benches/detector.sp` is a plain ngspice deck. `benches/detector.py` first fits the ring at the corner, then
fills in the corner's header, a copy of the corner's netlist with the seed's threshold offsets, the fitted ring,
the pump code and the step limit, and runs the deck once a seed.

| Part | Form in the bench |
|---|---|
| ref_buf, pfd, bias, pump, prop_filter, sampler | transistors, from the corner's netlist, with the seed's offsets on pfd, bias, pump and sampler |
| enable, early load, feedback buffer | bridge_buf (kit BUFx2) |
| pump code | the controller's map for the fitted band, tied through 100 Ω |
| reference | 250 MHz with 50 ps edges through 50 Ω |
| ring varactors | a capacitor on vp, the fitted varactor capacitance |
| ring and dividers | a phase model on vp (below), whose feedback edge passes a kit buffer |

The ring's feedback edge is the rising crossing of a smooth periodic source whose delay is the node `lag`.
Two terms move `lag`. The proportional path moves it by the fitted varactor gain times vp less vp's running
mean (2 ns time constant). The integral path is not a fine code here. In lock it holds the code that cancels
vp's mean offset, which is why the running mean is taken off, and it moves the phase only by its dither. Each of
the sampler's decisions therefore moves `lag` by a fixed step over the following cycle, later when the sampler
decided early. The first two decisions step 8 and 4 ps, and every later decision steps one fitted fine LSB over a
reference period (the dither, below).

The varactors are a capacitor because their gates follow the ring's nodes, and a transistor on a 4 GHz node
would set every time step of the run. Their direct current and the rectified ring ripple are left out, so the
bench's vp in lock differs from the divider value (half the supply) only by the pump's mean current.

## Ring fit

The bench measures what it needs on the transistor ring at its own corner, with the settling run's fit (see the
settling run's guide, section Fits): the band on which the search for N = 16 ends, the fine table from 10 codes
below to 8 above the lock code, the lock code, the varactor gain at half the supply, vp0 and the varactors'
capacitance from vp's time constant with the ring running. The fit reads the ring with vp on the loop's own
filter and moves every code to vp0, half the supply, where the loop holds vp in lock. The fine LSB is the
table's mean step over its codes as a share of 4.0 GHz. The spur takes the varactor gain as Kv, and the bench
fails when vp's mean in lock lies more than 50 mV from vp0, outside the span over which that gain was fitted.

The fit is one or two probe runs, two fine runs on two workers and one filter run. It cost 188 to 351
CPU-seconds a corner in the settling run's own records, 174 (tt), 294 (ss) and 288 (ff) in this bench's earlier
runs and 87, 101 and 113 in the runs below, under 400 at every corner, so the bench calls the settling run's fit and keeps no ring figures of its own.

## Dither

In lock the controller's sigma-delta toggles the fine code between two neighbours, whose frequencies differ by
one LSB. Over a reference period the feedback edge then moves by LSB × T_ref against the other code (1.90 ps at
tt). The bench's later decisions step exactly that (`dither_ps`). The real loop's step per cycle lies between 0
and that figure, depending on the fraction the accumulator holds, so the bench takes the largest and does not
understate the phase excursion that the pump sees.

The dither hardly moves the figures. At ss on seed 6, with the previous schedule of 16 measured and settling
cycles, a 1 ps step gave 8.13 ps and −36.53 dBc and the fitted 2.03 ps gave 8.11 ps and −36.55 dBc.

## Run length and time step

The run starts from zero volts with vp at its divider value, because the kit's flip-flops have no DC operating
point below about 0 °C. The first compared reference edge comes at 2 ns. After the two acquisition decisions the
loop settles for 3 cycles, and the next 4 are measured. In lock the phase error repeats every 4 cycles (for
example 9.2, 9.2, 7.3 and 7.3 ps at ss on seed 6), so 4 measured cycles hold a whole period of it. The run stops
0.8 of a period after the last measured edge, once that edge's decision has been read.

Three step limits (`benches/step_limit.va`) set the time step. The first bounds it to the corner's window step
for 100 ps after the start, from 150 ps before to 200 ps after the enable's rise, from 80 ps before to 250 ps
after every rising reference edge and from 40 ps before to 120 ps after every falling one. The second bounds it
to 10 ps from the end of each rising window to 1 ns after its edge, while the pump and filter settle. The third
bounds it to 4 ps while both of the sampler's latch nodes (`ld` and `lb`) lie more than 10% of the supply from
either rail, that is while the latch regenerates, so the deck depends on those two node names of the sampler.
Elsewhere the step is at most 20 ps.

| Corner | Window step | Why |
|---|---|---|
| tt | 2 ps | at 4 ps two of three seeds stopped with a time step too small at ref_in just after a rising edge |
| ss | 4 ps | |
| ff | 2 ps | as in the settling run, whose PFD stops at 4 ps while fb falls |

A latch that samples within a picosecond of its zero can stay between the rails for most of a period. At tt on
seed 3 it held `ld` at 0.56 V and `lb` at 0.33 V from the rising edge at 18 ns for 800 ps, and as it decided the
run stopped with a time step too small at ref_in, with 10 or 20 ps steps, with trap or gear integration, and with
100 iterations a time point. With 5 ps steps between the windows, or with the latch's own limit, it ran and gave
the same figures (6.815 ps and −58.1 dBc). The latch's limit costs a run nothing on a seed whose sampler decides
within the rising window, and up to a fifth more points on one that stays between the rails for several cycles.

The windows cannot shrink further. With a rising window that ended 450 ps after the edge and 20 ps steps beyond
it every run at ss stopped with a time step too small, and so did four of four seeds at ss with 20 ps steps
right after the present rising window. With 40 ps steps between the windows seed 3 at tt stopped 290 ps after a
rising edge, and with a rising window that ended 150 ps after the edge every seed at tt stopped 190 ps after the
first edge.

The shorter schedule does not move the figures. On the same ss seeds, the previous schedule (acquisition steps of
16, 8, 4 and 2 ps, 3 settling and 8 measured cycles, a 1 ns rising window, 114 CPU-seconds a seed) and the present
one (78 to 82 CPU-seconds a seed, both with the 2.03 ps dither) gave:

| Seed | Previous schedule | Present schedule |
|---|---|---|
| 6 | 8.11 ps, −36.55 dBc | 8.24 ps, −36.50 dBc |
| 2 | 10.21 ps, −47.38 dBc (1 ps dither) | 10.28 ps, −47.41 dBc |

Any 4 cycles from the fourth edge after the last acquisition decision onwards give the same figures within 0.5%
on both seeds.

## Mismatch

Each seed (1 to 8) gives every transistor of pfd, bias, pump and sampler, the kit flip-flops and gates inside
pfd included, its own `delvtrand` from a normal distribution of 15 mV sigma, drawn with the fine bench's
function in a copy of the netlist. The seeds run one to a worker, two workers a corner unless
`SLOTUNE_DETECTOR_WORKERS` sets another count.

Two settings serve studies outside sign-off. `SLOTUNE_DETECTOR_SEEDS` lists the seeds to run, where seed 0 is the
netlist without offsets, and `SLOTUNE_DETECTOR_PUMP` sets the pump code in place of the controller's map.

## Figures

Every figure of a seed is taken over the measured cycles, in a window of exactly 4 periods that starts half a
period before the first measured reference edge.

| Figure | Definition |
|---|---|
| `spur_dbc` | 20·log10(Kv·V1/(2·f_ref)), the narrowband FM sideband, with Kv the fitted varactor gain times 4 GHz and V1 the amplitude of vp's component at 250 MHz, for the worst seed |
| `spur_worst_seed` | seed of the highest spur |
| `static_phase_ps` | magnitude of the mean time of the rising fb crossing after the nearest rising ref_clk crossing, both at the detector's inputs, for the seed with the largest magnitude |
| `static_phase_signed_ps`, `static_phase_worst_seed` | the same with its sign (late is positive), and its seed |
| `vp_mean_v`, `vp_shift_mv` | vp's time average over the seeds, and its distance from the divider value (half the supply) |
| `net_charge_fc` | the pump's output charge into vp a cycle (positive charges vp), averaged over the seeds |
| `code_offset` | fine codes by which the integral path must sit from the lock code to cancel `vp_shift_mv` |
| `band`, `pump_code`, `lock_code`, `lsb_ppm`, `dither_ps`, `kv_mhz_per_v`, `vp0_v`, `vp_rest_v`, `c_varactor_ff` | the ring fit (`vp_rest_v` is where the filter alone holds vp with the ring running), the pump code and the dither step |
| `fit_cpu_s`, `cpu_s` | CPU time of the ring fit, and of every simulation of the bench |

The bench fails when a run fails, when a measurement finds too few edges or points, when the sampler decided the
same way on more than 90% of the measured edges (the loop is then not in lock), and when vp leaves the span of the
fitted gain.

## Why the whole loop settles below the lock code

With the pump in lock, vp's mean is the divider value plus the pump's mean current times the filter's
Thevenin resistance (6 kΩ times rscale), because every capacitor on vp carries no mean current. The integral
path then holds the fine code where the ring's frequency is exact at that vp, that is

  Δcode = gain · R · Q_net · f_ref / LSB,

with the gain and LSB as shares of the frequency. A negative net charge lowers vp, slows the ring, and leaves
the fine code below the lock code (a lower code is faster).

The whole transistor loop at tt settles at fine 35 to 36 (35.7 over its last 20 cycles). That is 2.0 codes below
the loop bench's own lock code of 37.71, measured on the ring with its loads and vp on the filter's divider, and
4.5 codes below the fitted lock code of 40.20, measured with vp held at 0.3485 V through 300 Ω. The first asks
for vp 4.4 mV low, a mean current of 0.73 µA out of vp, or −2.9 fC a reference cycle, and the second for 9.8 mV,
1.6 µA or −6.5 fC.

The bench at tt measures far less. Over the eight seeds vp's mean lies 0.34 mV below the divider value and the
pump's net charge is −0.23 fC a cycle, which the integral path meets 0.16 codes below the lock code. Single
seeds spread from −1.89 to +2.03 fC (−1.3 to +1.4 codes), and their vp follows R·Q_net·f_ref (seed 6: +2.03 fC and
+3.05 mV against +3.05 mV). The mean agrees with the PFD's and sampler's offsets of the model bench at tt, measured with the aperture
replica on the PFD's reference input: the
sampler holds fb 5.5 ps late, 1.1 ps before the PFD's zero of 6.6 ps, which at 176 µA gives −0.19 fC a cycle.
The bench also matches the settling run, whose model ring takes its gain from vp0. vp's mean in the bench lies
0.3 mV below vp0 (0.34998 V), which puts the integral path 0.15 codes below the fitted 40.20, at 40.05, and the settling run at
tt ends on fine 40 to 42.

The pump's net charge therefore does not explain the whole loop's offset. Pump code 7, which the whole loop ran,
scales the offsets' charge by about 7/6, to about −0.27 fC, still a tenth of what the offset asks. What remains
lies on the ring's side, which this bench and the settling run both replace by a model, and the candidates are:

- The lock code itself. The fit's table and the loop bench's two-code line differ by 2.5 codes on the same band
  at tt (4.0171 against 4.0144 GHz at fine 31, 3.9868 against 3.9800 GHz at fine 47). The loop bench measures
  its first code from 1 to 3 ns after the start, while vp still settles with a 0.8 ns time constant, so the
  reference from which the 2 codes are counted is uncertain by about as much.
- The ring's own current into vp. In the whole loop vp carries the ring's ripple (about ±40 mV) through the
  varactors, and any rectified current flows through the 6 kΩ divider. The loop bench's lock code holds it too,
  so it cancels against 37.71 only as far as it does not change with lock, and it does not cancel against 40.20,
  where vp is held through 300 Ω.
- The pump's ripple through the varactors' curve. vp's 250 MHz ripple (1 to 4 mV here) and the pump's pulses
  average the ring's frequency over a nonlinear gain, which the bench's linear gain leaves out.
- The fine decoder's lines, which the sigma-delta toggles every cycle in the whole loop and which are static in
  every lock code measurement.

The bench has not been run without mismatch at pump code 7, the whole loop's own settings.

The first candidate was measured afterwards, in development runs of the loop bench's ring deck
(`benches/loop_codes.sp`) that read the first code only after the ring's start-up time at the corner (4 ns at
tt) and the second code from 2 ns after its step. At tt they give 35.58 from a start at zero volts with vp at
its divider value, and 35.88 from the operating point, against the whole loop's 35.7. The 2 codes below 37.71
are therefore the ring's start-up in the two-code measurement, not an offset of the loop. The further 2.5
codes of the fitted 40.20 came from the fit's own deck, which held vp through 300 Ω, so that vp carried less of
the ring's ripple than on the filter and the ring ran about 0.22% faster (the settling run's guide, section
Fits, gives the comparison). The fit now reads the ring with vp on the filter.

## Results

The sampler carries a replica of its aperture delay on its data input (two rvt inverters, about 6 ps at tt), and
the PFD's two inputs reach their flip-flop clocks through the same short wire. The sampler's zero and the PFD's
zero therefore both sit at fb = ref_clk, and the static phase error that remains is the replica's tracking error
over the corners plus the seeds' mismatch. The sampler bench reads the aperture from the pins as −0.49, +0.35 and
−0.42 ps at tt, ss and ff, where it read 5.44, 8.34 and 4.02 ps with the replica on the PFD's reference input.

The figures below come from the detector bench (schematic, `signoff sim signoff/slotune.toml detector --corner
X`, at 0.15 fF of wire load, with 2 workers) in the clean-clone continuous-integration run of de919cf. The rising
window ends 300 ps after each edge: with 250 ps, seed 4 at ss stopped with a time step too small at ref_in 261 ps
after the reference edge at 10 ns, where the PFD's reset completes, and seeds 1, 2, 3, 5 and 6 gave the same
figures with either window.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| `spur_dbc` (worst seed) | −41.17 (seed 3) | −40.37 (seed 3) | −46.90 (seed 3) | at most −32 dBc at ss |
| `static_phase_ps` (worst seed) | 1.507, early (seed 7) | 2.014, early (seed 5) | 0.985, early (seed 3) | stretch, at most 10 ps |
| `vp_mean_v` | 0.34999 | 0.33296 | 0.36783 | |
| `vp_shift_mv` | −0.01 | +0.46 | +0.33 | |
| `net_charge_fc` | −0.00 | +0.26 | +0.29 | |
| `code_offset` | −0.00 | +0.26 | +0.15 | |
| `band`, `pump_code` | 48, 6 | 11, 5 | 141, 9 | |
| `lock_code` | 40.20 | 54.40 | 41.11 | |
| `lsb_ppm`, `dither_ps` | 476.3, 1.905 | 508.1, 2.032 | 402.3, 1.609 | |
| `kv_mhz_per_v` | 893.8 | 1149 | 715.1 | |
| `c_varactor_ff` | 124.2 | 98.8 | 170.5 | |
| `fit_cpu_s` | 105 | 99 | 155 | |
| `cpu_s` | 301 | 307 | 364 | 800 |

tt:

| Seed | Static phase (ps) | Spur (dBc) | V1 (mV) | vp (V) | Net charge (fC) |
|---|---|---|---|---|---|
| 1 | −1.06 | −49.4 | 1.899 | 0.34849 | −1.007 |
| 2 | +0.18 | −49.1 | 1.959 | 0.35152 | +1.021 |
| 3 | −0.38 | −41.2 | 4.890 | 0.35384 | +2.569 |
| 4 | −1.05 | −49.4 | 1.904 | 0.34849 | −1.009 |
| 5 | −1.08 | −49.8 | 1.818 | 0.34855 | −0.964 |
| 6 | −0.81 | −44.4 | 3.357 | 0.34734 | −1.775 |
| 7 | −1.51 | −58.7 | 0.647 | 0.35051 | +0.336 |
| 8 | +0.27 | −51.2 | 1.539 | 0.35119 | +0.799 |

ss:

| Seed | Static phase (ps) | Spur (dBc) | V1 (mV) | vp (V) | Net charge (fC) |
|---|---|---|---|---|---|
| 1 | −0.51 | −72.3 | 0.106 | 0.33242 | −0.046 |
| 2 | +0.82 | −42.4 | 3.303 | 0.33507 | +1.431 |
| 3 | +0.59 | −40.4 | 4.170 | 0.33573 | +1.800 |
| 4 | −0.25 | −51.7 | 1.137 | 0.33161 | −0.496 |
| 5 | −2.01 | −45.4 | 2.334 | 0.33067 | −1.014 |
| 6 | −0.23 | −50.5 | 1.305 | 0.33147 | −0.570 |
| 7 | −0.69 | −55.9 | 0.695 | 0.33304 | +0.297 |
| 8 | +1.27 | −49.0 | 1.544 | 0.33368 | +0.660 |

ff:

| Seed | Static phase (ps) | Spur (dBc) | V1 (mV) | vp (V) | Net charge (fC) |
|---|---|---|---|---|---|
| 1 | −0.30 | −54.0 | 1.401 | 0.36630 | −0.986 |
| 2 | −0.71 | −53.2 | 1.528 | 0.36873 | +1.038 |
| 3 | −0.98 | −46.9 | 3.160 | 0.37009 | +2.166 |
| 4 | −0.07 | −48.6 | 2.593 | 0.36530 | −1.815 |
| 5 | −0.47 | −65.9 | 0.355 | 0.36718 | −0.260 |
| 6 | −0.33 | −55.9 | 1.125 | 0.36652 | −0.800 |
| 7 | −0.75 | −51.6 | 1.841 | 0.36898 | +1.250 |
| 8 | −0.84 | −48.9 | 2.497 | 0.36953 | +1.703 |

The mean static phase error is −0.68 ps at tt, −0.13 ps at ss and −0.56 ps at ff, and no seed lies more than
1.9 ps from its corner's mean. The spur still follows the net charge, which now comes from the gap between the PFD's zero and the
sampler's zero on each seed, both of them near ref_clk, and the seeds with the largest charge set it. Since each
seed's offsets are drawn in the order of the netlist's transistors, the sampler's four new devices change the
draws, so a seed here is not the same draw as the seed of the same number below.

### With the replica on the PFD's reference input

The PFD's reference input first carried the aperture replica (two lvt inverters), and fb went straight to its
flip-flop. The integral path holds fb at the sampler's zero, so the static phase error was the sampler's aperture
measured from ref_clk, late on every seed: 6.815 ps (seed 3), 10.265 ps (seed 2) and 4.752 ps (seed 2) at tt, ss
and ff, with spurs of −43.24, −36.89 and −41.55 dBc (seed 6), in 272, 241 and 278 CPU-seconds. The paragraphs
below and the sections on the run length and step limits were measured on that design.

The first measured edge is also the first of the 4-cycle pattern on the slowest seeds (3, 4 and 6 at tt, 5 and 7
at ss), so the settling is just enough there. Measured one edge earlier, their static phase would read 5 to 6%
off. Measured over 8 cycles from the same edge, tt's worst seed 3 gave 6.81 ps and −58.3 dBc against 6.82 ps and
−58.3 dBc over 4. At ss the previous schedule (1 ps dither, 8 measured cycles after 7 others, 973 CPU-seconds
without a ring fit) gave −36.53 dBc on seed 6 and 10.21 ps on seed 2. Seed by seed, the static phase now reads 0.7 to 1.6% higher,
except on seeds 1 and 8 (5%), whose error repeated every 8 cycles with the 1 ps step.

The bench took 272, 241 and 278 CPU-seconds at tt, ss and ff, the ring fit 87, 101 and 113 of them, on a machine
shared with other runs. With the previous step limits the clean-clone sign-off run took 933, 803 and 999, and
this bench's own earlier runs 754, 800 and 924. CPU times on this machine change by up to a factor of three with
its load, so compare runs made side by side.

The present step limits take about a fifth fewer time points and iterations a seed than the previous ones (10 ps
between the windows, the window step through the whole start-up, neither the settling nor the latch's limit),
and give the same figures. On the same ring fit and seeds:

| Corner, seed | Previous limits | Present limits |
|---|---|---|
| tt, 4 | 6.256 ps, −43.61 dBc, 6712 points, 16209 iterations, 28.7 CPU-seconds | 6.256 ps, −43.59 dBc, 4989 points, 12836 iterations, 23.2 CPU-seconds |
| tt, 6 | 6.177 ps, −43.26 dBc, 6712 points | 6.18 ps, −43.24 dBc, 4989 points |
| tt, 3 | stopped at 18.9 ns | 6.815 ps, −58.0 dBc, 5087 points |
| ss, 2 | 10.265 ps, −47.81 dBc, 5156 points | 10.265 ps, −47.85 dBc, 4090 points |
| ss, 4 | 9.156 ps, −43.26 dBc, 5156 points | 9.156 ps, −43.23 dBc, 3996 points |

The two tt runs on seed 4 ran side by side, so their CPU times compare. The previous limits stop on seed 3 at
tt with this ring fit, so the bench without the latch's limit fails at tt.

## Running it

`signoff sim signoff/slotune.toml detector --corner ss` runs the bench at one corner. Its files are in the
`detector` folder of the corner's run folder: the ring fit's decks in `fits/`, and one `seedN` folder a seed
with its varied netlist, deck, log and record (`detector.txt`).
