# Fine bank linearity

The fine bank sits on ring node n1. It holds 15 four-capacitor cells in a 4×4 array and three single-capacitor
cells, all built from the same MOS capacitor (nmos_rvt, l=70n, 13 fins). Each cell decodes its lines in a small
gate and drives the channel node of its capacitors (ctl) through one inverter, so a cell's capacitance does not
depend on which of its lines turned it on. The driver of an array cell has four times the fins of a single cell's,
because it carries four times the capacitance. With 13-fin capacitors the LSB is about 460 ppm at 4 GHz at the
typical corner and the 63 codes span about 2.9%, so the largest band step is about a third of the fine span.

## The fine bench

The fine bench (`benches/fine.sp`, run by `benches/fine.py`) loads the ring as in the oscillator bench, with the
output buffer on n2 into 50 fF of spine and the divide-by-2 on n3. The control voltage vp sits at its divider
value through prop_filter. The fine decoder is clocked through ref_buf by a 667 MHz clock, and the fine code lines
step through 300 Ω with 20 ps edges, one code every 1.5 ns, on the rising clock edge. The decoder writes its lines
after the falling edge, and the frequency of each code is measured on the rising edges of n1 from 0.4 ns after
that write until the next one.

The bench first finds the band. A probe run measures bands 0, 24, 48, 96, 160 and 255 at fine code 32, the
period is interpolated to the target, and a second probe measures the two bands on either side of the estimate.
The band nearest the target at fine code 32 is used for every seed. The target is 4.0 GHz unless
`SLOTUNE_FINE_GHZ` sets another.

Each of the 8 seeds (1 to 8) runs all 64 codes in one transient, on 4 workers in a sign-off run and on a worker
a seed in the make targets (`SLOTUNE_FINE_WORKERS`), and gives every transistor of the ring, the fine bank and the decoder its own threshold offset
(delvtrand), drawn from a normal distribution of 15 mV sigma. Every seed's table is written to
`fine_table.json` in the run folder. The model bench runs the same sweep as seed 0, with no mismatch and at a 4 ps step, for the
nominal fine table of the behavioural ring, in two halves (codes 0 to 31 and 32 to 63) on two workers. Each
half starts at its first code, so that no window follows a jump of the code. Because ngspice has no mismatch
model for this PDK, the bench writes a copy of each varied subcircuit for every instance with literal offsets.
The kit's tie cells inside the decoder are varied too, although they only hold a rail.

The figures are defined as follows:

| Figure | Definition |
|---|---|
| dnl_max_lsb | largest \|DNL\| over the 63 steps and the 8 seeds, where DNL = (step − mean step) / mean step of that seed |
| reversals | steps, over all seeds, whose frequency moves the wrong way (up for a larger code) |
| worst_seed | seed that gave dnl_max_lsb |
| lsb_ppm, span_pct | mean step and fine 0 to 63 span against the middle of the span, averaged over the seeds |
| lsb_min_ppm, span_min_pct | the smallest of them over the seeds |
| band | band used for every seed |
| cpu_s | CPU time of every simulation of the bench |

The sweep steps at most 2 ps. A code moves the period by about 0.1 ps. Against a 1 ps run of the nominal table
at tt, the 2 ps run differs by 0.017 LSB rms (0.046 at most), a 3 ps run by 0.054 and a 4 ps run by 0.087.

## Running it

To run the bench at the 4 GHz band of one corner:

```
signoff sim signoff/slotune.toml fine --corner tt
```

To run it at the 3.0, 4.0 and 4.5 GHz bands, one after the other:

```
make fine-sweep FINE_CORNER=tt
```

The sweep keeps each log and table of seeds in `build/fine_sweep/CORNER/`. Each band runs even if one before it
fails, and the target fails at the end if any band did.

## Results

The table gives the runs of the fine bench on the present netlists (schematic, 0.15 fF of wire on every net),
each with 8 workers, with `signoff sim signoff/slotune.toml fine --corner CORNER` and, for the other bands,
`SLOTUNE_FINE_GHZ` set as `make fine-sweep` sets it. The tt run at 4.0 GHz combines seeds 1 to 7 of an earlier
run of the same netlists with a run of seed 8 alone; the mismatch of a seed depends only on its number, so the
seeds are those of a whole run. The 3.0 and 4.5 GHz bands have not been run at ss or ff.

| Target | Corner | Band | Mean LSB (ppm) | Mean span (%) | Worst DNL (LSB) | Worst seed | Reversals | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| 4.0 GHz | tt | 48 | 469.9 | 2.960 | 0.511 | 6 | 0 | about 7100 |
| 4.0 GHz | ss | 12 | 546.1 | 3.440 | 0.442 | 6 | 0 | 7438 |
| 4.0 GHz | ff | 142 | 400.6 | 2.524 | 0.381 | 6 | 0 | 7202 |
| 4.5 GHz | tt | 35 | 519.5 | 3.273 | 0.460 | 6 | 0 | 7007 |
| 3.0 GHz | tt | 87 | 360.9 | 2.273 | 0.460 | 6 | 0 | 7169 |

Each seed of the 4.0 GHz runs gave the worst DNL below (LSB, with the step to the code where it falls):

| Seed | tt | ss | ff |
|---|---|---|---|
| 1 | +0.193 (8) | +0.199 (8) | −0.176 (1) |
| 2 | +0.357 (4) | +0.349 (4) | +0.336 (4) |
| 3 | +0.292 (8) | +0.315 (36) | +0.269 (36) |
| 4 | +0.253 (4) | +0.289 (4) | +0.236 (4) |
| 5 | +0.203 (5) | +0.179 (12) | +0.184 (4) |
| 6 | +0.511 (4) | +0.442 (4) | +0.381 (4) |
| 7 | +0.359 (4) | +0.338 (4) | +0.314 (4) |
| 8 | −0.381 (44) | −0.409 (44) | −0.336 (44) |

The worst steps are the first cell step (to code 4), where a cell replaces the three singles, and the step to
code 44, where a row of the array changes. The same seeds are worst at every corner, since each seed's offsets
are the same at every corner. The nominal table at tt (no mismatch) falls steadily from about +0.1 LSB at the low codes to about
−0.07 LSB at the top.

One seed takes about 15 to 16 minutes of CPU (101 ns of ring at a 2 ps step), and the two probes about 3
minutes together. A corner therefore takes about 2 CPU-hours, far above the 5 CPU-minutes per corner that the
plan budgets for this bench. In a whole sign-off run the seeds run at low priority (nice 10) on four workers a
corner, so that the benches on the critical path keep their cores.
