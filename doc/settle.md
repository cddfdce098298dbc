# Settling run

The settling run closes the loop at N = 16 with the model ring and the model dividers in place of their transistor
netlists, while the detector, pump, filter, sampler, fine decoder and reference buffer stay in transistors and the
controller runs with its driver in d_cosim. It starts from preset codes with a phase error of about 70 ps and runs
48 reference cycles after the first compared edge. Together with the ten reference cycles on transistors alone, it
is to stand for the whole transistor loop at the slow and fast corners, where the whole loop would run too long.
It is the settle bench (`benches/settle.py`), which `signoff run` does not start, since no row reads its figures:
at about 40 CPU-minutes a corner it does not yet fit beside the fine bench within continuous integration's time,
so row lock_settle stays open and the loop bench does not call the run yet.

## The deck

`benches/settle.sp` is the whole-loop deck of `benches/loop.sp` with the ring and dividers exchanged:

| Part | Form in the settling run |
|---|---|
| ref_buf, fine_decoder, pfd, bias, pump, prop_filter, sampler | transistors, from the corner's netlist |
| ring | the model ring of `model/ring_model.sp`, with a period table and a varactor gain fitted at this corner |
| ring varactors | the three transistor varactors on vp, their gates driven by ideal copies of the model ring's nodes |
| div2, divm | the XSPICE models of `benches/model_loop_blocks.sp` |
| controller and driver | `build/cosim/slotune_cosim.so` in d_cosim, preset relock (driver scenario 4) |
| bridges | a kit buffer (bridge_buf) on the analog side of every bridge, fb included |
| reference | 250 MHz with 50 ps edges through 50 Ω, stepped once in phase |

The detector, pump and sampler set the loop's gain and offsets, so they act as in the whole loop. The
varactors are kept because the pump's charge lands on them, and because the ring puts about ±40 mV of ripple
on vp through them. Their gates are driven by copies of the model ring's nodes rather than by the nodes
themselves, since a load on n3 would delay the edge that clocks the divider. The fine lines reach only the model
ring's decoder, so the decoder drives no fine cells.

The run starts from zero volts with `uic`, because the kit's flip-flops in the PFD have no DC operating point
below about 0 °C. Edges in the first 0.5 ns are start-up and are not read. The maximum time step is the whole
loop's 4 ps, and the model ring bounds its own step to a fiftieth of a cycle. At ff the run stalls on a 4 ps step
while fb falls (ngspice reports a time step too small during its first fall), so at ff a source with no load
puts a time point every picosecond from 100 ps before to 150 ps after every reference edge. That carries the
run past the first fall of fb, but not to its end (see Results).

## Fits

The run measures what its model ring needs on the transistor ring at its own corner, with the model bench's ring
deck (`benches/model_ring.sp`) at the whole loop's time step. The ring carries its output buffer and divider as
loads, and vp is driven through 300 Ω at half the supply.

| Fit | How |
|---|---|
| Band | Seven consecutive bands at fine 32 around a first guess from the corner's rough band periods. The band on which the binary search for N = 16 ends is the highest band that runs faster than 4.0 GHz. When it is not among the seven, a new guess is taken on the line through the measured periods, three times at most. |
| Lock estimate | the fine span of the guessed band at fine 0 and 63 |
| Fine table | every code from 10 below to 8 above the estimate, each held 4 ring periods after a 0.3 ns wait, in two runs on two workers |
| Varactor gain | vp 20 mV below and above half the supply at the estimated code, as a share of the frequency per volt |
| vp0 | the mean vp measured over the fine table, where the table's frequencies hold |

The period table of the model ring holds the measured codes of the fitted band exactly. Codes beyond them
continue at the measured mean step, and every band row holds the fitted band's periods. Neither extension ever
acts, because the run fails when the fine code reaches a code that was not measured or the band leaves the
fitted band.

## Start

The driver writes CODE2 with the fitted band, a fine code 4 LSB fast of the lock code (the lock code rounded,
less 4) and the pump code that the controller's map gives for the band, and then relocks. The relock runs at
the acquisition gear F = 2 with band stepping, as after any relock. The controller closes the loop on reference
edge 9, the ninth after the reset release, so the PFD first compares edge 10.

A probe run, the same deck up to just after that edge, measures where the first feedback edge comes. The full
run then steps the reference's phase once, after the edge that closes the loop, so that the first compared
feedback edge lands 70 ps late. Everything before the step is the same in both runs, so the start lands where
it was placed. The run prints the landing, and fails when it is under 50 ps.

## Figures

The phase error of a cycle is the rising crossing of fb at half the supply less the nearest rising crossing of
ref_clk, both at the detector's inputs, so a late feedback edge is positive. The run compares 49 reference edges,
the first compared edge and 48 more.

| Figure | Definition |
|---|---|
| `settle_error_ps` | magnitude of the mean phase error over the final 20 reference cycles (row lock_settle, at most 10 ps) |
| `settle_signed_ps` | the same, with its sign |
| `start_error_ps` | magnitude of the phase error at the first compared reference edge |
| `fit_cpu_s`, `cpu_s` | CPU time of the fits, and of the fits, the probe and the run together |

The bench log also gives the signed phase error and the fine code of every cycle.

## Results

Every figure below comes from the settling run (schematic, with the behavioural ring and dividers fitted at the
corner) at 0.15 fF of wire load. The runs at ss and ff are `signoff sim` runs of the loop bench when it still
called the settling run, and the run at tt called `settle.run` with the environment that signoff gives the bench.
All three ran with the first pump map (offset 4, slope 2), which gave pump codes 7, 4 and 12. The present map
(offset 5, slope 1) gives 6, 5 and 9, and no run has been made with it yet.

| Corner | Band | Lock code | Preset | Pump | Start (ps) | settle_error_ps | Row | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 48 | 40.20 | 36 | 7 | 70.3 | 7.15 | met | 2461 |
| ss | 11 | 54.40 | 50 | 4 | 70.5 | 11.58 | missed | 2431 |
| ff | 141 | 41.10 | 37 | 12 | none | none | not measured | 3253, stopped |

At tt the phase error falls from 70 ps to −18 ps in 10 cycles while the fine code moves from 36 to 40. It comes
back through +11 ps at cycle 32 and ends near +5 ps, with the fine code dithering between 40 and 41. The residue
is close to the sampler's aperture delay, which the integral path holds.

At ss the loop has not settled when the run ends. The preset runs 0.25% fast (4.010 GHz at fine 50), which the
proportional path at pump code 4, the lowest code of the pump map, answers with a phase error of −34 to −39 ps
from cycle 9 to cycle 17. Meanwhile the integral path at F = 2 carries the fine code from 50 to 57, 2.6 codes
past the fitted lock code, before the phase error turns positive at cycle 30. The fine code then comes back by
one code in the last 13 cycles, which is the rate of the settling gear F = 4 (a sixteenth of an LSB a decision)
rather than that of F = 2, and the proportional path holds the phase error between 12 and 18 ps while it does.
The last 20 cycles therefore average 11.6 ps, with the error still falling (17.9 ps at cycle 40, 11.8 ps at
cycle 48).

At ff the probe found the first feedback edge 49.3 ps early and the reference was stepped by −119.3 ps, but the
run stopped 88.9 ns in, 12 cycles after the loop closed and 35 ps after a reference edge, inside a window of
picosecond time points. ngspice reported a time step too small, with trouble at an internal node of the clock's
bridge buffer and a singular matrix at a thermal node of the PFD's down flip-flop. The run gives no figure at ff.

## CPU time

The run takes about 41 CPU-minutes at tt and ss, four times the 10 minutes planned for it. The transistor blocks
and the 28 bridge buffers hold about 560 kit devices, and a Newton iteration costs about 9 ms of CPU, three a
time step. The deck's 4 ps bound sets nearly every step, so the run takes about 310 steps a nanosecond, more than
the whole loop's 255. The fits take 2 to 4 minutes, the probe 6 minutes and the run itself 33 minutes. At ff
the picosecond time points raise the probe to 868 s, because ngspice shortens the step after every breakpoint
and takes about five steps a picosecond in each window.

## Running it alone

`make settle SETTLE_CORNER=ss` (or `signoff sim signoff/slotune.toml settle --corner ss`) runs the settling run at
one corner. Its files are in the `settle` folder of the corner's run folder: the fit decks in `fits/`, the
tables `ring_period.tbl` and `ring_gain.tbl`, `probe.sp` and `settle.sp` with their logs, and the record
`settle.txt`.
