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
below to 8 above the lock code, the lock code, the varactor gain at vp 20 mV either side of half the supply, vp0
(vp's mean over the fine table, vp driven through 300 Ω from half the supply), and the varactors' capacitance from
vp's time constant with the ring running. The fine LSB is the table's mean step over its codes as a share of
4.0 GHz. The spur takes the varactor gain as Kv, and the bench fails when vp's mean in lock lies more than 20 mV
from vp0, outside the span over which that gain was fitted.

The fit is one or two probe runs, two fine runs on two workers and one filter run. It cost 188 to 351
CPU-seconds a corner in the settling run's own records and 174 (tt), 294 (ss) and 288 (ff) in this bench's runs
below, under 400 at every corner, so the bench calls the settling run's fit and keeps no ring figures of its own.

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

A step limit (`benches/step_limit.va`) bounds the time step to the corner's window step from the start to 80 ps
before the first edge and in windows from 80 ps before to 250 ps after every rising reference edge and from 40
ps before to 120 ps after every falling one, and to 10 ps elsewhere.

| Corner | Window step | Why |
|---|---|---|
| tt | 2 ps | at 4 ps two of three seeds stopped with a time step too small at ref_in just after a rising edge |
| ss | 4 ps | |
| ff | 2 ps | as in the settling run, whose PFD stops at 4 ps while fb falls |

With a rising window that ended 450 ps after the edge and 20 ps steps beyond it, every run at ss stopped with a
time step too small, and with the present windows and 40 ps beyond them one of two stopped. The sampler, deciding within a picosecond of its zero, regenerates for hundreds of ps after the rising
window, at 10 ps steps.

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
| `band`, `pump_code`, `lock_code`, `lsb_ppm`, `dither_ps`, `kv_mhz_per_v`, `vp0_v`, `c_varactor_ff` | the ring fit, the pump code and the dither step |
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
+3.05 mV against +3.05 mV). The mean agrees with the PFD's and sampler's offsets of the model bench at tt: the
sampler holds fb 5.5 ps late, 1.1 ps before the PFD's zero of 6.6 ps, which at 176 µA gives −0.19 fC a cycle.
The bench also matches the settling run, whose model ring takes its gain from vp0. vp's mean in the bench lies
1.1 mV above vp0, which puts the integral path 0.5 codes above the fitted 40.20, at 40.7, and the settling run at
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
are therefore the ring's start-up in the two-code measurement, not an offset of the loop. The fitted lock code of 40.20 comes from the settling run's own ring deck, and its further 2.5 codes have
not been traced.

## Results

Each figure below comes from `python3 benches/detector.py` run with the environment that `signoff sim` gives a
command bench at the corner (SIGNOFF_HEADER, SIGNOFF_NETLIST and the corner's supply, temperature and scales),
on the loop bench's header and schematic netlist of that corner, at 0.15 fF of wire load, with 3 workers.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| `spur_dbc` (worst seed) | −43.42 (seed 6) | −36.50 (seed 6) | −41.45 (seed 6) | at most −32 dBc at ss |
| `static_phase_ps` (worst seed) | 6.82, late (seed 3) | 10.28, late (seed 2) | 4.76, late (seed 2) | stretch, at most 10 ps |
| `vp_mean_v` | 0.34966 | 0.33332 | 0.36733 | |
| `vp_shift_mv` | −0.34 | +0.82 | −0.17 | |
| `net_charge_fc` | −0.23 | +0.45 | −0.14 | |
| `code_offset` | −0.16 | +0.49 | −0.08 | |
| `band`, `pump_code` | 48, 6 | 11, 5 | 141, 9 | |
| `lock_code` | 40.20 | 54.40 | 41.10 | |
| `lsb_ppm`, `dither_ps` | 476.3, 1.905 | 508.1, 2.032 | 402.3, 1.609 | |
| `kv_mhz_per_v`, `vp0_v` | 874.6, 0.34855 | 1206.5, 0.33098 | 723.6, 0.36535 | |
| `c_varactor_ff` | 123.9 | 98.8 | 170.1 | |
| `fit_cpu_s` | 174 | 294 | 288 | |
| `cpu_s` | 754 | 800 | 924 | about 800 |

tt:

| Seed | Static phase (ps) | Spur (dBc) | V1 (mV) | vp (V) | Net charge (fC) |
|---|---|---|---|---|---|
| 1 | +5.32 | −50.6 | 1.684 | 0.34867 | −0.887 |
| 2 | +5.67 | −44.0 | 3.590 | 0.34716 | −1.892 |
| 3 | +6.82 | −58.3 | 0.696 | 0.35055 | +0.367 |
| 4 | +6.27 | −43.8 | 3.703 | 0.35293 | +1.951 |
| 5 | +5.46 | −46.2 | 2.794 | 0.34779 | −1.472 |
| 6 | +6.19 | −43.4 | 3.854 | 0.35305 | +2.030 |
| 7 | +5.52 | −46.0 | 2.872 | 0.34773 | −1.513 |
| 8 | +5.17 | −57.1 | 0.794 | 0.34937 | −0.419 |

ss:

| Seed | Static phase (ps) | Spur (dBc) | V1 (mV) | vp (V) | Net charge (fC) |
|---|---|---|---|---|---|
| 1 | +9.44 | −47.6 | 1.719 | 0.33384 | +0.745 |
| 2 | +10.28 | −47.4 | 1.765 | 0.33113 | −0.762 |
| 3 | +9.50 | −49.0 | 1.472 | 0.33366 | +0.645 |
| 4 | +9.12 | −42.9 | 2.979 | 0.33485 | +1.306 |
| 5 | +8.10 | −49.4 | 1.410 | 0.33140 | −0.609 |
| 6 | +8.24 | −36.5 | 6.200 | 0.33739 | +2.714 |
| 7 | +8.13 | −50.0 | 1.313 | 0.33148 | −0.568 |
| 8 | +9.74 | −60.9 | 0.372 | 0.33279 | +0.163 |

ff:

| Seed | Static phase (ps) | Spur (dBc) | V1 (mV) | vp (V) | Net charge (fC) |
|---|---|---|---|---|---|
| 1 | +4.30 | −60.2 | 0.679 | 0.36806 | +0.468 |
| 2 | +4.76 | −50.2 | 2.147 | 0.36572 | −1.481 |
| 3 | +4.49 | −63.2 | 0.477 | 0.36710 | −0.330 |
| 4 | +3.90 | −46.5 | 3.278 | 0.37021 | +2.260 |
| 5 | +3.19 | −48.5 | 2.610 | 0.36534 | −1.801 |
| 6 | +3.45 | −41.5 | 5.846 | 0.37234 | +4.031 |
| 7 | +3.47 | −44.3 | 4.196 | 0.36403 | −2.894 |
| 8 | +4.71 | −50.7 | 2.021 | 0.36583 | −1.394 |

The static phase error is late on every seed at every corner. It is the sampler's aperture delay measured from
ref_clk, since the integral path holds fb at the sampler's zero. The spur follows the net charge, because the
pump's net charge is a pulse a cycle on vp, and the seeds with the largest charge of either sign set it.

The first measured edge is also the first of the 4-cycle pattern on the slowest seeds (3, 4 and 6 at tt, 5 and 7
at ss), so the settling is just enough there. Measured one edge earlier, their static phase would read 5 to 6%
off. Measured over 8 cycles from the same edge, tt's worst seed 3 gave 6.81 ps and −58.3 dBc against 6.82 ps and
−58.3 dBc over 4. At ss the previous schedule (1 ps dither, 8 measured cycles after 7 others, 973 CPU-seconds
without a ring fit) gave −36.53 dBc on seed 6 and 10.21 ps on seed 2. Seed by seed, the static phase now reads 0.7 to 1.6% higher,
except on seeds 1 and 8 (5%), whose error repeated every 8 cycles with the 1 ps step.

The bench takes 754, 800 and 924 CPU-seconds at tt, ss and ff. At ff the fit needed two probe runs (288
CPU-seconds against 174 at tt) and each seed took 80 CPU-seconds against 73 at tt and 63 at ss. The CPU times are
those of a shared machine under load: the ring fit took 294 CPU-seconds at ss here against 188 in the settling
run's record, with the same single probe run.

## Running it

`signoff sim signoff/slotune.toml detector --corner ss` runs the bench at one corner. Its files are in the
`detector` folder of the corner's run folder: the ring fit's decks in `fits/`, and one `seedN` folder a seed
with its varied netlist, deck, log and record (`detector.txt`).
