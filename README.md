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

The datasheet gives every row of the specification with its limit, its figure at each corner, its margin, its
figure with every wire load doubled and at the crossings, and the run that made each (the datasheet, section
Specification rows). Schematic means transistors from the SPICE netlists in `spice/`, with 0.15 fF of wire on
every net. Model means the behavioural loop or the Python loop model, fitted by the model bench to block
measurements on the schematic at the same corner. The corners' figures come from the `signoff run` of a
clean-clone continuous-integration run, the doubled-wire-load figures from `make margins` (0.3 fF on every net,
the document Margins at doubled wire loads) and the crossings from `make crossings` (the document Crossings).
The model rows use the pump map chosen over the tables of all three corners (offset 5, slope 1). Every row or
part that is not met yet is in `signoff/pending` with its reason. The locked descriptions of four rows
(lock_count, lock_sign, model_agreement and fail_flag) ask more than their benches measure yet, and each of
them is listed there too.

## Open margins

The thinnest margins of the met rows are range_low at ff (2.72 GHz against 3.0 GHz, 9%) and range_high at ss
(5.00 GHz against 4.5 GHz, 11%). With the aperture replica on the sampler's data input, the loop holds fb
within about 2 ps of ref_clk at every corner (static_phase on the worst of 8 seeds), and the settling runs read
0.76 to 1.12 ps against the 10 ps of lock_settle. After lock the model loop's worst 20-cycle window is 0.58 to
2.50 ps (model.cold_window_ps and model.relock_window_ps in the run of 1210330), against the 10 ps that the lock
must hold; with the detector's worst static phase of 2.0 ps added, at least 5.5 ps of the 10 ps remains. The
thinnest margin of the closed-loop rows is model_agreement at ss (14.7% against 20%), where the transistor loop
takes the step back more slowly than the model loop.

With every wire load doubled (`make margins` on d89a835) every row is still met. The margin that shrinks most
is bandwidth_low at ss, 7.84 MHz against at least 7 MHz (8.97 MHz with 0.15 fF). The N = 12 search at ss ends
on band 31, one below the band of the 0.15 fF run, where the pump map steps from code 6 to code 5 (106 µA
against 126 µA). The model's cold start at ss takes 2.19 µs there, against 3 µs. range_high at ss reads 4.97 GHz and band_overlap at ss 43.2%. At the four crossings
(`make crossings`) every block works and meets its rows. The thinnest crossing figure is range_high with the
passives at 0.8 on ss transistors, 5.00 GHz against 4.5 GHz, the same as at the ss corner.

## The whole transistor loop

The loop bench runs every block in transistors at the typical corner, N = 16, with the controller and its
driver in d_cosim. The driver presets band 48, the pump code that the controller's map gives band 48 (6) and a
fine code 4 LSB slower than lock through the CODE register and starts a relock, which acquires at F = 2 with band stepping, settles at F = 4 and moves to
F = 10 at lock. The bench first measures the ring at two fine codes, each over one whole reference period after
the ring's start-up and at the loop's own steps, to find the code for exactly 4.0 GHz, and the dividers' skew.
The run then pauses 2.5 ns after the edge on which the controller releases the dividers, reads where fb first
fell, and places the later reference edges so that the first compared feedback edge lands 70 ps late (60 to 80
ps is the plan), so that the late edge and the slow ring add. ngspice runs in pipe mode, and the bench reads
the run every 5 cycles from cycle 30. The loop has settled when, over the last 20 cycles, the controller has
been at F = 4 or finer (the driver shows the gear on its marker), the fine code has stayed within two codes,
and the mean magnitude of the phase error agrees within 2 ps with that of the 20 cycles that end 10 cycles
earlier. The figure is that mean magnitude, or inf when the loop has not settled by 96 cycles. A first compared
edge outside 60 to 80 ps late fails the bench. The steps are at
most 2 ps in a window around each reference edge and while the sampler's latch regenerates, and 6 ps elsewhere.

In the continuous-integration run of 1210330 the bench read the lock code as 34.92 and preset fine code 39, 1890
ppm slow, and the first compared feedback edge landed 71.8 ps late. The controller reached F = 4 at cycle 42, and
the loop settled after 70 cycles to 1.62 ps (mean magnitude over the last 20 cycles, 2.19 ps over the 20 before)
at 3.51 mW. The loop's run took 1880 CPU-seconds on one core, against a budget of 3,300 for the whole loop; the
2 ps steps that fb at ref_clk needs cost about 40% more a cycle than 4 ps.

![Lock transient](doc/plots/lock_tt.png)

The plot shows the phase error and the fine code at each reference cycle, and vp through the run, from the
loop bench at tt (schematic) in the continuous-integration run of 1210330.

![Tuning curves](doc/plots/tuning_tt.png)

The tuning curves come from the osc bench at tt (schematic) in the continuous-integration run of 45213d5: every
band in range at fine 0 and 63, and every 16th band elsewhere. With the fine capacitors of 13 fins the largest
band step is 0.33 of the fine span at tt and 0.52 at ss.

## The model loop

The model bench measures the blocks at its corner (the band table, and at each search's end band a fine table
and the ring's frequency over vp from rail to rail, all read with vp on the loop's filter, the pump's current at
every code and over vp, the filter, the PFD's and sampler's offsets), runs the behavioural loop of
`doc/model.md` with the controller and driver in d_cosim, and estimates the jitter. It prints the Python loop
model's lowest and highest bandwidth and highest peaking over the four ratios, at the pump code that the
controller's map gives each, and over the sampler's gain from 2/(LSB·T_ref) to √(2/π)/σ, with σ the random phase
error at the sampler from the jitter estimate at the same corner.

![Cold start at N = 16](doc/plots/cold_start_tt.png)

The plot is the cold start at N = 16 in the model at tt, from the model bench in the continuous-integration run
of 1210330: the band search (to about 1.25 µs), the loop closing at F = 2, and lock 1.63 µs after busy rises.

## The settling run

The loop bench also runs the settling run at every corner (`doc/settle.md`): the loop at N = 16 with the ring
and dividers behavioural, fitted by the bench at its own corner, and the detector, pump, filter, sampler,
decoder and reference buffer in transistors, with the controller and driver in d_cosim. It starts from a fine
code 4 LSB slow of lock, at the controller's pump code for the fitted band, with its first compared feedback edge
70 ps late (the run fails outside 60 to 80 ps late). Like the whole loop it runs until it has settled, up to 120
cycles, and row lock_settle reads the mean magnitude of the phase error over the last 20. The bench fits the ring once a
corner and then runs the settling run and the ten-cycle run beside each other, each in a process of its own; at
tt the whole loop runs beside them from the start.

## The ten-cycle run

Rows lock_count and lock_sign read ten reference cycles of the whole transistor loop at every corner, started in
lock. The run uses the whole loop's deck at N = 16 on the band that the ring fit finds at the corner. The bench
first reads the ring at two fine codes, 8 either side of the fit's lock estimate and within 0 to 63, after the
ring's start-up and at the loop's own steps, and takes the lock code on the line between them. The driver presets
the band, the lock code rounded and the controller's pump code for the band, and starts a relock, so vp starts at
the filter's divider value and the ring within half a code of N times the reference. The start is placed as in
the whole loop, so the first compared feedback edge lands 70 ps late (60 to 80 ps, or the run fails), and the
loop meets a phase step with no frequency step. The run goes on for ten reference cycles after the first
compared edge, about 20 in all, and does not wait for the loop to settle. At ff both the code run and the loop
step at most 4 ps between the windows.

| Figure | Definition |
|---|---|
| `count_errors` | cycles among the ten whose fb period holds other than 16 rising edges of the ring's n3 (row lock_count, 0) |
| `correction_sign` | 1 when, in the first compared cycle, the pump's net charge moves vp the way that speeds the ring up (by the sign of the fit's varactor gain) and the sampler decides late (row lock_sign, 1) |
| `integrator_sign` | 1 when the fine code's net move over the ten cycles, from the preset, speeds the ring up (by the sign of the code's slope in the code run) |
| `ten_start_ps` | signed phase error at the first compared reference edge |
| `ten_band`, `ten_lock_code`, `ten_preset_code`, `ten_pump_code` | the band, the lock code at the loop's steps, and the preset fine and pump codes |
| `ten_charge_fc` | the pump's net charge into vp over the first compared cycle |
| `ten_early` | the sampler's decision after the first compared reference edge |
| `ten_cpu_s` | CPU time of the code run and the ten-cycle run |

The pump's charge is read through a zero-volt probe between the pump's output and vp, the only measurement
element in the loop deck. `integrator_sign` gates no row, since the sigma-delta's dither can move the code the
wrong way in one cycle on a healthy loop. The bench log gives the phase error, the fine code and the ring count of
every cycle, and `ten/ten_cycles.json` in the run folder keeps the record that the model loop's comparison
reads: the band, lock code, preset, pump code, lead and start, the first compared phase error and the ten after
it (in seconds, late positive), the fine code of each cycle and the ring fit.

In the continuous-integration run of 1210330 the loop bench gave, from the schematic:

| Corner | Band | Lock code | Preset | Pump | Start (ps) | Charge (fC) | early | Code move | count_errors | correction_sign | integrator_sign | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 48 | 34.70 | 35 | 6 | 71.6 | 11.81 | 0 | −2 | 0 | 1 | 1 | 527 |
| ss | 11 | 49.79 | 50 | 5 | 74.0 | 8.32 | 0 | −2 | 0 | 1 | 1 | 475 |
| ff | 141 | 38.05 | 38 | 9 | 70.0 | 21.42 | 0 | 0 | 0 | 1 | 0 | 645 |

Every cycle held 16 ring periods, and the ring's varactor gain was positive at every corner (22.5, 28.6 and
17.8 %/V), so the pump's positive charge speeds the ring up. At ff the phase error fell from 70.0 ps to −1.9 ps
by the eighth cycle, and the fine code, which had stepped down to 36, came back to the preset by the tenth, so
its net move is zero. At every corner the fine code first steps up by one, the wrong way, because the
controller's first decision is the sampler's sample of the closing edge, while the held dividers keep fb high.
The CPU counts the code run and the ten cycles.

## The model on the phase step

After the ten-cycle run the loop bench runs the model loop of `doc/model.md` on the same step, at its own
corner. It measures the model's one-band inputs itself, through the functions that the model bench uses
(`slotune.model_inputs` for the pump's current over its codes and over vp and the PFD's and sampler's offsets,
and the ring fit and filter of `slotune.ringfit`), moves the model ring so that its lock code is the transistor
run's measured lock code, starts the same preset relock, and places the reference so that the model's first
compared error equals the transistors' within 1 ps. Row model_agreement reads the worst difference of the
per-cycle phase error over the ten cycles after the first, as a percentage of the transistors' first error. The
Python loop model's step at the same gears is printed beside it (`python_agreement_pct`) and gates nothing.

| Corner | First error (ps) | Transistors at cycle 10 (ps) | Model at cycle 10 (ps) | agreement_pct | python_agreement_pct | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 71.6 | 0.4 | 3.4 | 4.15 | 7.56 | 138 |
| ss | 74.0 | 12.7 | 2.4 | 14.67 | 24.85 | 153 |
| ff | 70.0 | −7.7 | −1.5 | 8.83 | 9.69 | 161 |

The figures come from the loop bench in the continuous-integration run of 1210330 (the model loop against the
schematic). The fine codes of model and transistors agree cycle by cycle at every corner, so the differences
come from the proportional path. At ss the transistor loop takes the step back more slowly than the model loop,
and the Python loop model, whose pump gives its table current for the whole error, faster still (24.9%). Which
part of the transistor pump's first pulses makes the difference has not been measured.

![Phase step at tt](doc/plots/phase_step_tt.png)

The plot shows the three at tt, from the loop bench in the continuous-integration run of 1210330.

## Jitter and the reference spur

The jitter is an estimate from simulated sensitivities and device noise, not from a transient: ngspice's devices
are silent in a transient run. The model bench at every corner measures the ring's impulse sensitivity from 42
charge kicks in one transient, the ring's device noise from `.noise` at 24 frozen points of its cycle, and the pump,
bias and resistor noise from `.noise` of the pump and filter at their lock point, and the Python loop model
shapes each source by its transfer to the output and integrates from 10 kHz to 100 MHz (`doc/noise.md`). In the
continuous-integration run of 45213d5 it gives 0.56 ps at tt (0.5575 ps): sigma-delta dither 0.42 ps, ring
0.26 ps, pump 0.20 ps, resistor 0.15 ps, sampler 0.05 ps. The same bench estimates 0.76 ps at ss and 0.45 ps at
ff, where the specification gives no row. The reference buffer, the dividers and the sampler's own
devices are not in the estimate.

![Phase noise by source](doc/plots/phase_noise_tt.png)

The plot comes from the model bench at tt in the continuous-integration run of 45213d5.

The detector bench (`doc/detector.md`) holds the PFD, pump, bias, filter and sampler in lock on transistors at
N = 16, with the ring's fitted gain turning vp into phase, over 8 mismatch seeds. The sampler carries a replica
of its aperture on its data input and the PFD's two inputs reach their flip-flops alike, so both zeros sit at
fb = ref_clk. In the continuous-integration run of 45213d5 the reference spur at ss is −40.38 dBc (seed 3),
and the static phase error on the worst seed is 1.49, 2.00 and 0.97 ps at tt, ss and ff (seeds 7, 5 and 3),
early in each case.

## The controller's layout

`make flow` runs the controller through the kit's OpenROAD-flow-scripts on ASAP7 into `build/flow`, and the same
script is the flow bench of `signoff run`. The flow reads `rtl/slotune_*.sv` with read_slang, synthesises at the
slow corner, repairs timing at the slow and fast corners with a 20 ps hold margin, and takes its constraints from
`flow/constraint.sdc`: ref_clk at 4 ns, fb at 1.7 ns, a 5% derate, and a maximum delay of one fb period on the
Gray count's crossing into ref_clk. The restart path through the Gray counter's asynchronous clear to the
sampling registers is timed from ref_clk to ref_clk. The bench then times the routed design with OpenSTA and the
extracted parasitics, one corner's Liberty at a time.

| Row | Figure |
|---|---|
| flow_setup_slow | 0.756 ns |
| flow_hold_slow | 0.055 ns |
| flow_setup_fast | 0.987 ns |
| flow_hold_fast | 0.024 ns |
| flow_routed | 0 violations |

The routed controller takes a die of 1,041 µm² (core 792 µm² at 45% utilisation, 392 µm² of cells) and 3,229
standard cells besides the tap and fill cells. In lock, with ref_clk and fb at 250 MHz, it draws 0.431 mW by
OpenSTA's report_power at the kit's slow corner (ss, 0.63 V, 100 °C) with its default activity. The restart path
through the Gray counter's clear has 1.692 ns of slack at the slow corner and 1.850 ns at the fast one, since it
now also reaches the mid-period sampling registers on the falling ref_clk edge. The figures come from the flow
bench in the clean-clone continuous-integration run of 55bcbf4, which took 634 CPU-seconds and 437 s of
wall-clock, and `make flow` on the controller of 9ebf18f gave the same figures in 632 CPU-seconds. With the logic
bench (44 CPU-seconds in that run) the two take 678 CPU-seconds, 28 over the 650 that the budget gives them.

The layout fault (`tests/faults/flow_fb_period_ns.patch`) writes fb's period in ns in the ps SDC. In the
continuous-integration run of 55bcbf4 it gave a setup slack of −0.511 ns at the slow corner and −0.245 ns at the
fast corner, so flow_setup_slow fails.

## Continuous integration

`.ci/run` installs what it uses, builds the controller's d_cosim model, runs `signoff run` with every bench at
every corner and the planted faults (one in the logic, two in circuits, one in the layout), prints the CPU time and wall-clock of
every bench run with the critical path (the longest bench run, the bench phase and the fault phase) and the open
items, and runs the tests. It prints its wall-clock at its end. signoff starts every bench run at once (`-j 64`),
and after them every fault's reruns at once. The closed-loop transients and the code decks that they wait for
run at normal priority, so the single-threaded whole loop starts after its code deck (about 100 s into the
clean-clone run of a0537b6) and keeps its core; the fine bench's nine runs a corner run side by side at nice 19
on the cores that all others leave, and every other simulation runs at nice 10. The circuit faults rerun the model bench (the pump's reference diode of two
units, caught by bandwidth_high) and the PFD bench (the mask delay drawn like the decoder's delay chain, caught
by pfd_overlap) at every corner after the benches.

A clean-clone run of commit 55bcbf4 on the 8-core machine, with an empty HOME, took 3466 s (58 minutes):
signoff's run 3423 s, of which the bench phase 2482 s and the fault phase 939 s, and the rest for the build and
the tests. Its last line was SIGNOFF OPEN: 34 of 36 spec items, the four faults caught and the lock copy equal.
The two open items are the rows step_recover and lock_false, which no bench prints yet and which stand in
`signoff/pending`. The loop as built holds a +2.5% ring step on vp with lock high, and the tracking gear takes the
phase error back far more slowly than the rows allow, so both rows fail on the present design. The tests passed
(1030, one listed miss). The longest bench run is the fine bench at ss, 1916 s of wall-clock, with the loop bench
at tt next at 1903 s. The fault phase is the pump fault's model-bench reruns at the three corners side by side
(about 440 to 500 s each) and the layout fault's flow run (388 s). The CPU time of each bench run, a corner at a
time (tt, ss, ff):

| Bench | CPU (s) | Budget a corner (s) |
|---|---|---|
| loop | 3113, 1113, 1376 | whole loop 3,300 at tt, settling run 1,200, ten-cycle run 1,000 (1,300 at ff), model inputs and phase step 400 |
| fine | 1966, 2019, 1969 | 4,300 |
| model | 887, 900, 792 | 1,200 |
| osc | 411, 368, 594 | 900 |
| detector | 286, 261, 303 | 800 |
| divider | 214, 205, 311 | 1,000 for divider, sampler, decoder and pfd together |
| sampler | 95, 94, 93 | |
| decoder | 138, 89, 78 | |
| pfd | 44, 43, 43 | |
| logic | 44, once | 650 for logic and flow together |
| flow | 634, once | |
| fault pump_half_diode (model bench) | 763, 778, 878 | the model bench's, again |
| fault pfd_long_mask_delay (PFD bench) | 48, 46, 38 | |
| fault logic_search_sign (logic bench) | 45, once | |
| fault flow_fb_period_ns (flow bench) | 617, once | |

The bench runs and faults took 21,695 CPU-seconds in all. Every bench run ended within half of its `minutes`,
the closest being the model bench at ss (1667 s of 2400). The logic bench and the flow
together took 678 CPU-seconds, over their budget of 650 by 28. The layout fault's flow run gave setup slacks of
−0.511 ns at the slow corner and −0.245 ns at the fast one, so flow_setup_slow caught it. On a host 1.6 times
slower the same run would take about 92 minutes, under the 120-minute limit.

On a slower 8-core host, on which the runs of aa84bf4 took 1.9 to 2.4 times the CPU of those above, a
clean-clone run of a0537b6 with an empty HOME took 6839 s (114 minutes): signoff's run 6754 s, of which the bench
phase 5550 s and the fault phase 1199 s. Its last line was SIGNOFF OPEN with the same two open items, the four
faults caught and the lock copy equal, and the tests passed (1031, one listed miss). The bench runs and faults
took 50,310 CPU-seconds. The whole loop settled after 65 cycles and ended 4160 s in; the fine bench's runs,
4473 to 4740 CPU-seconds a corner, ended the bench phase together at about 5550 s; the pump fault's three
model-bench reruns (about 1190 s each, side by side) set the fault phase. Every bench run ended within half of
its `minutes`, the closest being the loop bench at tt (4160 s of 8400). This is past the budget of 80 minutes
and 23,000 CPU-seconds and 6% under the 120-minute limit.

The specification aims at 30 minutes for continuous integration, which these runs do not reach; the aim stays
in `signoff/pending` (ci_time) with the measured wall-clock.

## Getting started

The project needs ngspice 45 with OSDI and XSPICE, Icarus Verilog, Verilator, OpenVAF, Yosys, gcc, make, the
ASAP7 kit under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and `signoff`, the sign-off
command of this machine. `signoff run` judges every row over the corners, and only a last line of SIGNOFF PASS
is signed off; SIGNOFF OPEN means that all that failed is on the pending list.

To build the controller's d_cosim model and run the whole transistor loop at the typical corner, with the
settling run, the ten-cycle run and the model step beside it (1903 s of wall-clock in the continuous-integration
run of 55bcbf4):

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
Those tables, which the logic bench reads with their counterparts at ss and ff, name the netlists and decks they
were measured from by a hash, and both stop when a netlist or deck has changed since. A model-bench run at a
corner (`signoff sim signoff/slotune.toml model --corner ss`) then `make logic-tables TABLE_CORNER=ss RUN="..."`
regenerates that corner's tables (the controller guide, section Logic bench).

`make margins` reruns every bench at every corner with every wire load doubled and writes its table, and
`make crossings` runs each block's shortest bench at the four crossings and writes theirs. Both run outside
continuous integration and take most of the machine's cores. `make datasheet SIGNOFF_RUN=FOLDER` then fills
the datasheet's rows and crossings from a whole sign-off run's folder (`build/signoff/slotune` after
`make signoff`) and those two runs. With `KEEP_MARGINS=1` it renews only the corners' figures from the sign-off
run, and keeps the doubled-wire-load and crossings columns and the runs that the table names for them.

## Repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits |
| `rtl/` | the controller in SystemVerilog, one module a file |
| `driver/` | the C driver, its DPI layer and the d_cosim top level |
| `benches/` | the benches that `signoff` runs, each a deck and its script |
| `model/` | the Verilog-A ring, decoder and pump of the model loop |
| `slotune/` | the code that the benches share: ngspice runs, waveform measurements, the fine-bank decode and sweep, mismatch, the ring and filter fits, the settling run, the jitter estimate, the Python loop model, the model loop and the margin and crossing runs with their tables |
| `flow/` | the controller's OpenROAD-flow-scripts configuration, constraints and hook |
| `tests/` | tests of the measurements, the driver and the logic, with their cases and planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/datasheet.md` | the datasheet: pins, operating conditions, registers, error codes, every row with its margins, crossings, power by block and plots |
| `doc/margins.md`, `doc/crossings.md` | the generated tables of the doubled-wire-load and crossing runs |
| `doc/` | the controller, the model, the fine bank, the design review, the design failures and the plots |
