# Slotune

Slotune is a 3.0 to 4.5 GHz clock generator for the network-on-chip of a switch die. It is a hybrid PLL on the
ASAP7 predictive FinFET kit at 0.7 V ±5% and −40 to 125 °C, and multiplies a 250 MHz reference by N = 12, 14,
16 or 18. A tri-state PFD and a current-steering charge pump drive a resistor divider and the MOS varactors of a
three-stage ring, which sets the loop's bandwidth. A StrongARM sampler decides early or late on every reference
edge, and the controller integrates the decisions into the 6-bit code of a matrix-decoded fine bank, with a
first-order sigma-delta on its LSB. An 8-bit binary band bank on every stage sets the range. The controller, in
synthesisable SystemVerilog, finds the band by counting feedback edges, closes the loop, detects lock and its
loss, steps the band while tracking, sets the pump code from the band, and keeps the codes of each ratio for a
relock without a search. A C driver acts as its bus master.

## Block diagram

```
                 ref_in
                   |
               +-------+ ref_clk
               |ref_buf|--------+-----------------------------+-------------+
               +-------+        |                             |             |
                                v                             v             v
            fb  +-----+  up/dn +------+ vp  +-----------+  +-------+  +----------------+
   +----------->| pfd |------->| pump |---->|prop_filter|  |sampler|  | fine_decoder   |
   |            +-----+        +------+  |  +-----------+  +-------+  | (clk: ref_clk) |
   |              ^ pfd_en      ^ ^ibias |                     | early +----------------+
   |              |       pump  | +------+                     v             ^  c w r s
   |              |             | | bias |   +----------------------+  fine |  lines
   |              +-------------+-+------+---| controller (d_cosim) |-------+  |
   |                            band, m, restart  sequencer, search,|          |
   |                                     |   | lock, registers,     |          |
   |                                     |   | integral accumulator |<-- bus (C driver)
   |                                     v   +----------------------+          v
   |   +------+ clk_half +------+   +---------------------------------------------+
   +---| divm |<---------| div2 |<--| ring: 3 x ring_stage, band_cell x 8 a node,  |--n2--> out_buf --> clk_out
       +------+          +------+ n3| varactor a node, fine bank of 15 + 3 cells  |
                                    +---------------------------------------------+
```

The feedback fb goes to the sampler, the PFD and the controller's feedback counter. ref_clk clocks the sampler,
the controller and the decoder, which writes its lines after the falling edge. In the benches the controller
and its driver run in Verilator inside ngspice through d_cosim, with kit buffer cells on the analog side of
every bridge.

## Results

Each figure names the run that made it. Schematic means transistors from the SPICE netlists in `spice/`, with
0.15 fF of wire on every net. Model means the behavioural loop or the Python loop model, fitted by the model
bench to block measurements on the schematic at the same corner. No row has been run at doubled wire loads
except those of the osc bench, listed further below.

| Row (limit) | tt | ss | ff | Run |
|---|---|---|---|---|
| range_low, osc.fmin_ghz (at most 3.0 GHz) | 1.42 | 0.77 | 2.72 | osc bench, schematic |
| range_high, osc.fmax_ghz (at least 4.5 GHz) | 6.77 | 5.00 | 9.02 | osc bench, schematic |
| band_overlap, osc.overlap_min_pct (at least 25%) | 67.4 | 47.7 | 81.2 | osc bench, schematic, every adjacent pair in range |
| fine_dnl, fine.dnl_max_lsb (at most 0.6 LSB) | 0.441 | 0.445 | 0.403 | fine bench, schematic, worst of the nominal run and 8 mismatch seeds, vp through 300 Ω |
| fine_monotonic, fine.reversals (0) | 0 | 0 | 0 | fine bench, schematic, the nominal run and 8 mismatch seeds |
| divider_top_speed, divider.count_errors (0) | 0 | 0 | 0 | divider bench, schematic |
| cold_start, model.cold_lock_us (at most 3 µs) | 1.68 (N = 16) | 1.90 (N = 16) | 1.68 (N = 18) | model bench, model loop, worst of N = 12 to 18 |
| relock_time, model.relock_us (at most 1 µs) | 0.256 | 0.292 | 0.236 | model bench, model loop, ring moved 10 fine codes |
| bandwidth_low, model.bw_min_mhz (at least 7 MHz) | 10.36 | 9.97 | 14.99 | model bench, Python loop model |
| bandwidth_high, model.bw_max_mhz (at most 21 MHz) | 12.89 | 12.26 | 15.61 | model bench, Python loop model |
| peaking, model.peaking_max_db (at most 2 dB) | 1.14 | 1.23 | 0.60 | model bench, Python loop model |
| jitter, model.jitter_ps (at most 4.5 ps, stretch 3.5 ps) | 0.58 | | | model bench, estimate from the ring's impulse sensitivity and device noise through the Python loop model |
| fail_flag, model.fail_flag (1) | 1 | 1 | 1 | model bench, model loop, target beyond every band |
| ref_spur, detector.spur_dbc (at most −32 dBc) | | −36.89 | | detector bench, schematic with the ring's fitted gain, worst of 8 mismatch seeds |
| static_phase, detector.static_phase_ps (stretch, at most 10 ps) | 6.82 | 10.27 | 4.75 | detector bench, schematic with the ring's fitted gain, worst of 8 mismatch seeds |
| lock_settle, loop.settle_error_ps (at most 10 ps) | 5.98 | 9.86 | 4.40 | loop bench, settling run of 72 cycles: schematic with the model ring and dividers |
| lock_typical, loop.lock_error_ps (at most 10 ps) | 4.78 | | | loop bench, schematic, whole loop |
| lock_typical_start, loop.start_error_ps (at least 50 ps) | 71.7 | | | loop bench, schematic, whole loop |
| power, loop.power_mw (at most 16 mW) | 3.53 | | | loop bench, schematic, whole loop |
| logic_bench, logic.failures (0) | 0 | | | logic bench, controller and driver in Verilator around the model |
| logic_reset, logic.reset_unknown (0) | 0 | | | Icarus reset test |

The project's own rows for the blocks' budgets:

| Row (limit) | tt | ss | ff | Run |
|---|---|---|---|---|
| pfd_overlap, pfd.overlap_ps (at most 30 ps) | 16.4 | 23.3 | 13.3 | PFD bench, schematic |
| fb_high, divider.fb_high_ns (at least 1.7 ns) | 1.78 | 1.78 | 1.78 | divider bench, schematic |
| fine_decode, decoder.errors (0) | 0 | 0 | 0 | decoder bench, schematic |
| ref_edge, decoder.ref_edge_ps (at most 20 ps) | 11.5 | 16.5 | 8.7 | decoder bench, schematic |
| sampler_decisions, sampler.errors (0) | 0 | 0 | 0 | sampler bench, schematic |

Every other row of the specification is open, with its reason, in `signoff/pending`. The figures come from the
`signoff run` of one continuous-integration run (`.ci/run`) on a clean clone of commit 17bc246. The model rows
use the pump map chosen over the tables of all three corners (offset 5, slope 1).

The osc bench with every wire load doubled (0.3 fF, `SLOTUNE_CWIRE_FF=0.3 signoff sim signoff/slotune.toml osc
--corner CORNER`), run before the bench's wait after a fine step was shortened to 0.15 ns, gave:

| Row (limit) | tt | ss | ff |
|---|---|---|---|
| range_low, osc.fmin_ghz (at most 3.0 GHz) | 1.42 | 0.77 | 2.72 |
| range_high, osc.fmax_ghz (at least 4.5 GHz) | 6.74 | 4.97 | 8.99 |
| band_overlap, osc.overlap_min_pct (at least 25%) | 63.0 | 43.9 | 77.3 |

## Open margins

The thinnest margins of the met rows are lock_settle at ss (9.86 ps against 10 ps, 1.4%), range_low at ff
(2.72 GHz against 3.0 GHz, 9%) and range_high at ss (5.00 GHz against 4.5 GHz, 11%). The settling run at ss has
settled by its last 20 cycles, so its figure is the loop's static offset: the loop holds fb at the sampler's
zero, which lies one sampler aperture (about 9 ps at ss) behind ref_clk, the same offset that the detector
bench reads as static_phase (10.27 ps at ss on its worst seed). Moving the aperture replica from the PFD's
reference input to the sampler's data input is the repair, and it is not made yet.

## The whole transistor loop

The loop bench runs every block in transistors at the typical corner, N = 16, with the controller and its
driver in d_cosim. The driver presets band 48, the pump code and a fine code 4 LSB faster than lock through the
CODE register and starts a relock, which acquires at F = 2 with band stepping and moves to F = 8 at lock. The
bench first measures the ring at two fine codes, each over one whole reference period after the ring's start-up
and at the loop's own steps, to find the code for exactly 4.0 GHz, and the dividers' skew. The run then pauses
2.5 ns after the edge on which the controller releases the dividers, reads where fb first fell, and places the
later reference edges so that the first compared feedback edge lands 70 ps late (60 to 80 ps is the plan). It
runs 40 reference cycles and averages the phase error over the last 20. The steps are at most 4 ps in a window
around each reference edge and 6 ps between them.

In the continuous-integration run of 17bc246 the bench read the lock code as 34.44, preset fine code 30, and
the first compared feedback edge landed 71.7 ps late. The loop settled to 4.78 ps (averaged over the last 20
cycles) at 3.53 mW, with the fine code at 34 and 35. The whole loop took 988 CPU-seconds on one core, 950 of
them in the loop's run.

![Lock transient](doc/plots/lock_tt.png)

The plot shows the phase error and the fine code at each reference cycle, and vp through the run, from the
loop bench at tt (schematic) in the continuous-integration run of 17bc246.

![Tuning curves](doc/plots/tuning_tt.png)

The tuning curves come from the osc bench at tt (schematic): every band in range at fine 0 and 63, and every
16th band elsewhere. With the fine capacitors of 13 fins the largest band step is 0.33 of the fine span at tt
and 0.52 at ss.

## The model loop

The model bench measures the blocks at its corner (band and fine tables, Kv, the pump's current at every code,
the filter, the PFD's and sampler's offsets), runs the behavioural loop of `doc/model.md` with the controller
and driver in d_cosim, and prints the Python loop model's bandwidth and peaking at the pump code that the
controller's map gives each ratio.

![Cold start at N = 16](doc/plots/cold_start_tt.png)

The plot is the cold start at N = 16 in the model at tt, from the model bench in the continuous-integration run
of 17bc246: the band search (to about 1.25 µs), the loop closing at F = 2, and lock.

## The settling run

The loop bench also runs the settling run at every corner (`doc/settle.md`): the loop at N = 16 with the ring
and dividers behavioural, fitted by the bench at its own corner, and the detector, pump, filter, sampler,
decoder and reference buffer in transistors, with the controller and driver in d_cosim. It starts 70 ps late
from a fine code 4 LSB fast of lock and runs 72 reference cycles, by which the error has settled about the
sampler's offset, and row lock_settle reads the mean phase error over the last 20. At tt it runs beside the whole
loop.

## Jitter and the reference spur

The jitter is an estimate from simulated sensitivities and device noise, not from a transient: ngspice's devices
are silent in a transient run. The model bench at tt measures the ring's impulse sensitivity from 42 charge
kicks in one transient, the ring's device noise from `.noise` at 24 frozen points of its cycle, and the pump,
bias and resistor noise from `.noise` of the pump and filter at their lock point, and the Python loop model
shapes each source by its transfer to the output and integrates from 10 kHz to 100 MHz (`doc/noise.md`). In the
continuous-integration run of 17bc246 it gives 0.58 ps at tt (0.5777 ps): sigma-delta dither 0.43 ps, ring
0.27 ps, pump 0.21 ps, resistor 0.15 ps, sampler 0.10 ps. The reference buffer, the dividers and the sampler's own
devices are not in the estimate.

![Phase noise by source](doc/plots/phase_noise_tt.png)

The detector bench (`doc/detector.md`) holds the PFD, pump, bias, filter and sampler in lock on transistors at
N = 16, with the ring's fitted gain turning vp into phase, over 8 mismatch seeds. In the continuous-integration
run of 17bc246 the reference spur at ss is −36.89 dBc (seed 6). The static phase error is 6.82, 10.27 and 4.75 ps
at tt, ss and ff, late in every case, because the loop holds fb at the sampler's zero, which lies behind ref_clk
by the sampler's aperture delay.

## Continuous integration

`.ci/run` installs what it uses, builds the controller's d_cosim model, runs `signoff run` with every bench at
every corner and the planted faults (one in the logic, two in circuits), prints the CPU time of every bench run
and the open items, and runs the tests. It prints its wall-clock at its end. signoff starts its runs in the order
of the rows, and the closed-loop rows come first, so the single-threaded whole loop starts at once. Only the
closed-loop transients run at normal priority; every other simulation runs at nice 10. The circuit faults rerun
the model bench (the pump's reference diode of two units, caught by bandwidth_high) and the PFD bench (the mask
delay drawn like the decoder's delay chain, caught by pfd_overlap) at every corner after the benches.

A clean-clone run of commit 17bc246 on the 8-core machine took 2328 s (39 minutes): 1909 s of benches,
383 s of faults, and the rest for the build and the tests. It ended SIGNOFF OPEN, with every failure on the
pending list, and the tests passed. The whole loop at tt, which starts first, took about 1,000 s of wall-clock
in it. The CPU time of each bench run, a corner at a time (tt, ss, ff):

| Bench | CPU (s) | Budget a corner (s) |
|---|---|---|
| loop | 1506 (whole loop 988: ring codes 38, loop run 950; settling run 518), 550, 610 (settling run) | whole loop 2,500 at tt, settling run 1,200 |
| fine | 1942, 2023, 1958 | 4,300 |
| model | 486 (with the jitter estimate), 402, 417 | 1,200 |
| osc | 434, 421, 668 | 900 |
| detector | 326, 316, 313 | 800 |
| divider | 228, 195, 328 | 1,000 for divider, sampler, decoder and pfd together |
| sampler | 96, 88, 90 | |
| decoder | 133, 78, 70 | |
| pfd | 42, 44, 42 | |
| logic | 23, once | |
| fault pump_half_diode (model bench) | 428, 366, 358 | the model bench's, again |
| fault pfd_long_mask_delay (PFD bench) | 45, 45, 41 | |
| fault logic_search_sign (logic bench) | 25, once | |

The bench runs and faults took 15,136 CPU-seconds in all, against a budget of 34,000 with the build.

The specification aims at 30 minutes for continuous integration, which this run does not reach; the aim stays
in `signoff/pending` (ci_time) with the measured wall-clock.

## Getting started

The project needs ngspice 45 with OSDI and XSPICE, Icarus Verilog, Verilator, OpenVAF, Yosys, gcc, make, the
ASAP7 kit under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and `signoff`, the sign-off
command of this machine. `signoff run` judges every row over the corners, and only a last line of SIGNOFF PASS
is signed off; SIGNOFF OPEN means that all that failed is on the pending list.

To build the controller's d_cosim model and run the whole transistor loop at the typical corner, with the
settling run beside it:

```
python3 -m pip install -r requirements.txt && make loop
```

To run the tests:

```
python3 -m pip install -r requirements.txt && make test
```

`make signoff` runs every bench at every corner, as continuous integration does (`bash .ci/run`). A single bench
at one corner runs with `signoff sim signoff/slotune.toml BENCH --corner tt`. `make fine-sweep FINE_CORNER=tt`
runs the fine bench at the 3.0, 4.0 and 4.5 GHz bands, `make settle SETTLE_CORNER=ss` runs the settling run
(`doc/settle.md`) at one corner, and `make model-loop` runs the model loop on the tables in `tests/cases/`.

## Repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits |
| `rtl/` | the controller in SystemVerilog, one module a file |
| `driver/` | the C driver, its DPI layer and the d_cosim top level |
| `benches/` | the benches that `signoff` runs, each a deck and its script |
| `model/` | the Verilog-A ring, decoder and pump of the model loop |
| `slotune/` | the code that the benches share: ngspice runs, waveform measurements, the fine-bank decode and sweep, mismatch, the ring and filter fits, the settling run, the jitter estimate, the Python loop model and the model loop |
| `tests/` | tests of the measurements, the driver and the logic, with their cases and planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the controller, the model, the fine bank, the design review, the design failures and the plots |
