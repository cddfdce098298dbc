# Settling run

The settling run closes the loop at N = 16 with the model ring and the model dividers in place of their transistor
netlists, while the detector, pump, filter, sampler, fine decoder and reference buffer stay in transistors and the
controller runs with its driver in d_cosim. It starts from preset codes with a phase error of 60 to 80 ps and runs
until it has settled, up to 120 reference cycles after the first compared edge. Together with the ten reference
cycles on transistors alone, it stands for the whole transistor loop at the slow and fast corners, where the whole loop would run too long. The
loop bench runs it at every corner and prints its figures as `loop.settle_*` (row lock_settle reads
`loop.settle_error_ps`). The bench fits the ring once a corner for this run and the ten-cycle run, and then runs
the two beside each other, each in a process of its own, and at tt beside the whole loop as well.

## The deck

`benches/settle.sp` is the whole-loop deck of `benches/loop.sp` with the ring and dividers exchanged:

| Part | Form in the settling run |
|---|---|
| ref_buf, fine_decoder, pfd, bias, pump, prop_filter, sampler | transistors, from the corner's netlist |
| ring | the model ring of `model/ring_model.sp`, with a period table and a varactor gain fitted at this corner |
| ring varactors | a capacitor on vp, fitted at this corner |
| div2, divm | the XSPICE models of `benches/model_loop_blocks.sp`, clocked by the model ring's n3 |
| controller and driver | `build/cosim/slotune_cosim.so` in d_cosim, preset relock (driver scenario 4) |
| bridges | a kit buffer (bridge_buf) on the analog side of every bridge into a transistor block, fb included |
| reference | 250 MHz with 50 ps edges through 50 Ω, stepped once in phase |

The detector, pump and sampler set the loop's gain and offsets, so they act as in the whole loop. The varactors
are a capacitor because their gates follow the ring's nodes, and any transistor driven by a 4 GHz node would set
every time step of the run. The capacitor is the varactors' charge on vp averaged over the ring's cycle, so the
ring's ripple on vp (about ±40 mV in the whole loop) is left out. The band lines reach only the model ring's
decoder, and restart and m only the model dividers, so they leave the controller without buffers. The fine lines
reach only the model ring's decoder, so the transistor decoder drives no fine cells.

The run starts from zero volts with `uic`, because the kit's flip-flops in the PFD have no DC operating point
below about 0 °C. Edges in the first 0.5 ns are start-up and are not read.

## Time step

The model ring ends a time step just past every crossing of n3, which clocks the model divider, so the ring
needs two or three time points a cycle. The transistor blocks switch only around the reference edges, and a
step limit (`benches/step_limit.va`) bounds the step in windows from 150 ps before to 450 ps after each rising
reference edge and from 150 ps before to 300 ps after each falling one, through the start-up, and while both
of the sampler's latch nodes lie away from the rails, and to 10 ps elsewhere. A source with no load sets the
windows. Its corners are the only breakpoints, because ngspice shortens the step after every breakpoint, which
made a source with a corner every 4 ps step at 0.64 ps.

| Corner | Window step | Step elsewhere | Why |
|---|---|---|---|
| tt | 2 ps | 10 ps | at 10 ps the kit's cells stop the start-up with a time step too small, and with fb at ref_clk 4 ps in the windows stopped the run where the PFD resets |
| ss | 4 ps | 10 ps | as at tt, and steps of 16 ps or more between the windows stop the run at the PFD's flip-flops |
| ff | 2 ps | 10 ps | at 4 ps the PFD's down flip-flop stops the run with a singular matrix at a thermal node while fb falls, and with fb at ref_clk 20 ps between the windows stopped it about 0.7 ns after an edge |

## Fits

The run measures what its model ring needs on the transistor ring at its own corner, with the model bench's ring
deck (`benches/model_ring.sp`) at a 4 ps step. The ring carries its output buffer and divider as loads, its
lines are driven through 300 Ω, and vp sits on the loop's own filter, which a current into it moves where a fit
needs it. The model bench's guide (section Tables) gives the reasons.

| Fit | How |
|---|---|
| Band | Seven consecutive bands at fine 32 around a first guess from the corner's rough band periods. The band on which the binary search for N = 16 ends is the highest band that runs faster than 4.0 GHz. When it is not among the seven, a new guess is taken on the line through the measured periods, three times at most. |
| Lock estimate | the fine span of the guessed band at fine 0 and 63 |
| Varactor gain | the slope at half the supply, at the estimated code, of a ramp of vp 80 mV either side, read as the model bench reads its ramps, as a share of the frequency per volt |
| Fine table | every code from 10 below to 8 above the estimate, each held 4 ring periods after a 0.3 ns wait with no current into the filter, in two runs on two workers. Each code is moved with the varactor gain from the vp at which it was read to half the supply. |
| vp0 | half the supply, the filter's divider value, where the whole loop holds vp in lock. The filter alone holds vp about 1.5 mV lower with the ring running, and the log gives that level too. |
| Varactor capacitance | the model bench's filter run at the fitted band: the time constant of vp after a current step, with the ring running, less the filter's own 5 fF and wire load. The idle pump's output, under a femtofarad, stays in the figure and in the deck. |

The fits used to drive vp through 300 Ω at half the supply, which put the N = 16 lock at fine 40.20 at tt
while the whole loop's own code deck read 34.87 and the loop settled at fine 34 to 35. The two decks were
compared at the same codes (fine 31 and 47 of band 48 at tt, where they differed by 2,340 and 2,420 ppm), one
difference at a time:

| Difference of the old fit's deck from the code deck | Ring frequency |
|---|---|
| vp through 300 Ω with 150 fF, instead of on the 6 kΩ filter | +2,190 and +2,210 ppm |
| a 4 ps step, instead of 2 ps around the reference edges and 6 ps elsewhere | +310 and +370 ppm |
| lines through 300 Ω, instead of 100 Ω | −250 and −315 ppm |
| the dividers running, instead of held | +30 and −10 ppm |

vp's own level was not the cause: its mean was 0.3486 V in the code deck and 0.3500 V in the fit. On the
filter vp carries about ±40 mV of ripple at the ring's frequency, against ±18 mV through 300 Ω, and the varactors
see that much less swing. The fine decoder, which drives the lines in the whole loop, read the ring 270 to
500 ppm slower than the code deck's 100 Ω lines, so 300 Ω stays. With vp on the filter the model bench's fine
table puts the N = 16 lock at fine 35.67 at tt, 0.8 codes above the code deck, about what its coarser step
explains.

The period table of the model ring holds the measured codes of the fitted band exactly. Codes beyond them
continue at the measured mean step, and every band row holds the fitted band's periods. Neither extension ever
acts, because the run fails when the fine code reaches a code that was not measured or the band leaves the
fitted band.

## Start

The driver writes CODE2 with the fitted band, a fine code 4 LSB slow of the lock code (the lock code rounded,
plus 4) and the pump code that the controller's map gives for the band, and then relocks. The relock runs at
the acquisition gear F = 2 with band stepping, as after any relock. The controller closes the loop on reference
edge 9, the ninth after the reset release, so the PFD first compares edge 10.

The run places its own start. It pauses 2.5 ns after the closing edge, reads with `meas` where the closing
edge reached ref_clk and where fb first fell after the release, and places the later reference edges so that
the first compared feedback edge lands 70 ps late, so that the ring's slow start and the late edge add: the
first feedback edge rises RATIO/2 periods of the fitted
ring at the preset code after that fall. The later edges come from a pulse source in series with the regular
edges, flat from an anchor corner 3.2 ns after the closing edge, so that its corners are breakpoints (see the
design failures), and the step limit's windows around them are placed in the same way. The model dividers'
rise and fall differ by a few ps, which is left out. The bench checks the placement against the run's record,
prints where the start landed and the preset's frequency offset in ppm, and fails when the start is under 50 ps.

## Figures

The phase error of a cycle is the rising crossing of fb at half the supply less the nearest rising crossing of
ref_clk, both at the detector's inputs, so a late feedback edge is positive. The run goes on until the loop has
settled, up to 120 compared cycles. ngspice runs in pipe mode, and the bench pauses it every 5 cycles from
cycle 30 and reads its record. The loop has settled when, over the last 20 cycles, the controller has been at the
settling or tracking gear (F = 4 or finer), the fine code has stayed within two codes, and the mean magnitude
of the phase error agrees within 2 ps with that of the 20 cycles that end 10 cycles earlier. The driver shows the
gear on its marker, which it sets from the sequencer state in each STATUS word that it polls during the relock.
The lock flag needs about 64 more cycles at F = 4, so it is not awaited here; the model's cold-start and relock
runs show it rising and staying high.

| Figure | Definition |
|---|---|
| `settle_error_ps` | mean magnitude of the phase error over the final 20 reference cycles once the loop has settled, or inf when it has not settled by 120 cycles (row lock_settle, at most 10 ps) |
| `settle_window_ps`, `settle_window_before_ps` | the same over the last 20 cycles and over the 20 that end 10 cycles earlier, settled or not |
| `settle_signed_mean_ps` | the mean phase error over the last 20 cycles, with its sign |
| `settle_cycles` | compared cycles when the run ended |
| `settle_start_ps`, `settle_start_offset_ppm` | magnitude of the phase error at the first compared reference edge, and the model ring's frequency offset at the preset code |
| `fit_cpu_s`, `settle_cpu_s` | CPU time of the ring fit that this run shares with the ten-cycle run, and of this run alone |

The bench log also gives the signed phase error and the fine code of every cycle.

## Results

Every figure below comes from the settling run (schematic, with the behavioural ring and dividers fitted at the
corner) at 0.15 fF of wire load, at N = 16 with the present pump map (offset 5, slope 1), in the loop bench of the
clean-clone continuous-integration run of 45213d5, when the settling run still made its own fits. The run CPU
counts the fits and the run.

| Corner | Band | Lock code | Preset | Pump | Start (ps) | Offset (ppm) | Settled after | settle_error_ps | Row | Run CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 48 | 36.21 | 40 | 6 | 66.4 | −1899 | 60 cycles | 0.89 | met | 816 |
| ss | 11 | 49.21 | 53 | 5 | 66.7 | −1837 | 60 cycles | 1.12 | met | 633 |
| ff | 141 | 38.74 | 43 | 9 | 69.3 | −1702 | 60 cycles | 0.76 | met | 804 |

The course of each run below was read in the loop bench of the clean-clone run of de919cf, before the ring was
fitted with vp on the loop's filter and with lock codes about 4 codes higher. At tt the late start and the slow preset add, and the phase error falls from 68 ps through zero at cycle 22
while the integral path at F = 2 carries the fine code from 44 to 39, turns at −6.4 ps at cycle 26, and from
cycle 40 on stays within ±2.2 ps with the fine code at 40 and 41. ss and ff follow the same course: at ss the
error turns at −4.7 ps and at +4.7 ps and ends within ±1.3 ps on fine codes 54 and 55, and at ff it ends within
±2.6 ps on fine codes 40 and 41. Every run settled at its fourth reading, 60 cycles, when the controller had
reached F = 4.

The settled error is the dither of the fine code and the bang-bang sampler about the lock point, which the
aperture replica on the sampler's data input puts at fb = ref_clk.

## CPU time

In the continuous-integration run of 45213d5 the fits took 110 to 140 CPU-seconds a corner and the runs of 60
cycles 8 to 12 CPU-minutes, with the windows at 2 ps at tt and ff. The run is a closed-loop transient and runs
at normal priority; the fits run at nice 10.

## Running it alone

`make settle SETTLE_CORNER=ss` (or `signoff sim signoff/slotune.toml settle --corner ss`) runs the settling run at
one corner as a bench of its own. Its files are in the `settle` folder of the corner's run folder: the fit decks
in `fits/`, the tables `ring_period.tbl` and `ring_gain.tbl`, `settle.sp` with its log, and the record
`settle.txt`.
