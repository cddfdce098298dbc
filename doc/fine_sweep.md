# Fine bank linearity

The fine bank sits on ring node n1. It holds 15 four-capacitor cells in a 4×4 array and three single-capacitor
cells, all built from the same MOS capacitor (nmos_rvt, l=70n, 13 fins). Each cell decodes its lines in a small
gate and drives the channel node of its capacitors (ctl) through one inverter, so a cell's capacitance does not
depend on which of its lines turned it on. The driver of an array cell has four times the fins of a single cell's,
because it carries four times the capacitance. With 13-fin capacitors the LSB is about 470 ppm at 4 GHz at the
typical corner and the 63 codes span about 3.0%, so the largest band step is about a third of the fine span.

## The fine bench

The fine bench (`benches/fine.sp`, run by `benches/fine.py` with its sweep in `slotune/fine_sweep.py`) loads the
ring as in the oscillator bench, with the output buffer on n2 into 50 fF of spine and the divide-by-2 on n3. The
control voltage vp is driven through 300 Ω (with 150 fF on vp, as in the oscillator bench) at the divider value
of prop_filter, which the bench reads from the netlist's own prop_filter. Its two equal resistors put vp at
vdd/2, so vp follows the supply of each corner. vp therefore stays still while the code steps, whereas on the
filter's 6 kΩ it would move with the varactors' charge for about 2.5 ns after every step.

Every run steps through the 64 codes in one transient, one code every 1.2 ns, and the frequency of each code is
measured on the rising edges of n1 from 0.2 ns after its lines change until the next change. Each edge is found
on the cubic through the two time points on either side of its crossing. The lines are driven in two ways:

| Run | Seed | Fine lines | Mismatch |
|---|---|---|---|
| nominal | 0 | fine decoder, clocked through ref_buf at 833 MHz, writing its lines after the falling clock edge | none |
| mismatch seeds | 1 to 8 | c0 to c3, w0 to w3, r0 to r3 and s0 to s2 through 300 Ω from the decoded table (`slotune/fine.py`) | every transistor of the ring |

The lines are static within a code and the decoder has its own bench, so the seeds leave it out. A seed gives
every transistor of the ring (stages, varactors, band cells and fine cells) its own threshold offset
(delvtrand), drawn from a normal distribution of 15 mV sigma. Because ngspice has no mismatch model for this
PDK, the bench writes a copy of each varied subcircuit for every instance with literal offsets. Since the
decoder left the seeds' decks, a seed's draws differ from those of runs made before that change.

The bench first finds the band. A probe run measures bands 0, 24, 48, 96, 160 and 255 at fine code 32, the
period is interpolated to the target, and a second probe measures the two bands on either side of the estimate.
The band nearest the target at fine code 32 is used for every run. The target is 4.0 GHz unless
`SLOTUNE_FINE_GHZ` sets another. The nominal run and the 8 seeds then run on 9 workers in a sign-off run, at
nice 19 on the cores that the other benches leave, and on 8 in the make targets (`SLOTUNE_FINE_WORKERS`). Every
run's table is written to `fine_table.json` in the run folder. The sweep (`sweep` in `slotune/fine_sweep.py`) takes the keyword `drive`,
which selects the decoder (`"decoder"`) or the lines from the table (`"lines"`). The model bench measures its
own fine table on its ring deck, at the 4 ps step that the model needs.

The figures are defined as follows:

| Figure | Definition |
|---|---|
| dnl_max_lsb | largest \|DNL\| over the 63 steps of the nominal run and the 8 seeds, where DNL = (step − mean step) / mean step of that run |
| reversals | steps, over the nominal run and the seeds, whose frequency moves the wrong way (up for a larger code) |
| worst_seed | run that gave dnl_max_lsb (0 for the nominal run) |
| lsb_ppm, span_pct | mean step and fine 0 to 63 span against the middle of the span, averaged over the 8 seeds |
| lsb_min_ppm, span_min_pct | the smallest of them over the seeds |
| band | band used for every run |
| cpu_s | CPU time of every simulation of the bench at this corner, probes included |

The sweep steps at most 2 ps, since at 3 or 4 ps the steps scatter by 0.05 to 0.12 LSB. A code moves the period
by about 0.1 ps, so the edges must be placed to a few femtoseconds. Linear interpolation between the time points
misplaces them by that much, which scattered the steps of one run by up to 0.04 LSB from one window to the next.
A window of 1.0 ns holds at least three rising edges down to 3.0 GHz, while windows of 0.8 ns held only two in
the slowest seed at ss (3.64 GHz). The settling time was checked at tt with seed 6 against a run of 2 ns a code.
In that run, windows that open 0.2 and 0.5 ns after the change read steps within 0.007 LSB of each other, and
within 0.023 LSB at 0.1 ns. The bench's own steps lie within 0.037 LSB (0.007 rms) of those of the long run.

## Running it

To run the bench at the 4 GHz band of one corner:

```
signoff sim signoff/slotune.toml fine --corner tt
```

To run it at the 3.0, 4.0 and 4.5 GHz bands, one after the other:

```
make fine-sweep FINE_CORNER=tt
```

The sweep keeps each log and table in `build/fine_sweep/CORNER/`. Each band runs even if one before it fails,
and the target fails at the end if any band did.

## Long dwell on the filter

The loop holds vp on prop_filter, not on a source. To check that holding vp still does not hide or add any DNL,
the nominal run is compared with a nominal run of three times the dwell a code on the filter itself (3.6 ns a code,
measured from 0.6 ns after each change). Both runs use the decoder and the band that the bench finds. To make
the comparison at tt:

```
SLOTUNE_FINE_DWELL=3 signoff sim signoff/slotune.toml fine --corner tt
```

It writes both tables to `fine_dwell.json` in the run folder and prints every code, but measures no seed, so
signoff reports the fine rows as not measured and exits with 1. Its run at tt took 1,505 CPU-seconds.

The table below gives the DNL of every step at tt (band 49) in LSB of each run, held through 300 Ω first and
on the filter second. The step to code c is in the row of the multiple of 8 at or below c, in the column of
the rest.

| Step to code | +0 | +1 | +2 | +3 | +4 | +5 | +6 | +7 |
|---|---|---|---|---|---|---|---|---|
| 0 |  | +0.177 / +0.144 | +0.128 / +0.068 | +0.097 / +0.081 | +0.088 / +0.063 | +0.087 / +0.057 | +0.076 / +0.042 | +0.067 / +0.049 |
| 8 | +0.063 / +0.022 | +0.054 / +0.049 | +0.047 / +0.030 | +0.040 / +0.037 | +0.037 / +0.029 | +0.042 / +0.043 | +0.028 / +0.024 | +0.039 / +0.037 |
| 16 | +0.034 / +0.032 | +0.029 / +0.019 | +0.015 / +0.037 | +0.018 / +0.033 | +0.021 / +0.017 | +0.007 / +0.017 | +0.012 / +0.012 | +0.020 / +0.027 |
| 24 | +0.008 / +0.009 | +0.004 / +0.019 | −0.006 / +0.011 | +0.001 / +0.006 | −0.006 / +0.007 | +0.009 / +0.011 | −0.010 / +0.000 | +0.000 / +0.001 |
| 32 | −0.016 / +0.000 | −0.013 / −0.003 | −0.002 / −0.007 | −0.022 / +0.002 | −0.022 / −0.033 | −0.014 / +0.002 | −0.015 / −0.008 | −0.028 / −0.017 |
| 40 | −0.017 / −0.023 | −0.041 / −0.017 | −0.010 / −0.014 | −0.045 / −0.026 | −0.024 / −0.044 | −0.039 / −0.013 | −0.030 / −0.032 | −0.046 / −0.027 |
| 48 | −0.032 / −0.037 | −0.050 / −0.033 | −0.029 / −0.040 | −0.055 / −0.037 | −0.037 / −0.046 | −0.056 / −0.044 | −0.046 / −0.053 | −0.046 / −0.042 |
| 56 | −0.069 / −0.043 | −0.044 / −0.054 | −0.060 / −0.054 | −0.070 / −0.053 | −0.053 / −0.076 | −0.070 / −0.043 | −0.070 / −0.064 | −0.057 / −0.060 |

| Run | Code time | Worst DNL (LSB) | Reversals | Mean frequency (GHz) | LSB (ppm) |
|---|---|---|---|---|---|
| vp through 300 Ω | 1.2 ns | +0.177 (step to code 1) | 0 | 3.98522 | 466.4 |
| vp on prop_filter | 3.6 ns | +0.144 (step to code 1) | 0 | 3.97740 | 462.0 |

With vp held the ring runs 1,966 ppm faster on average, 2,175 ppm at code 0 and 1,899 ppm at code 63, because
on the filter's 6 kΩ node the varactors rectify the ring's swing and move vp from its divider value (vp itself
was not recorded). The shift is
smooth in the code. A straight line (2,051 ppm, −2.7 ppm a code) leaves a bow of up to 0.27 LSB over the
first 16 codes, but from one code to the next the shift moves by at most 0.064 LSB beyond that line, and the
two DNL tables differ by at most 0.060 LSB (0.017 rms). The shift is therefore an offset, a gain and a slow bow
of the transfer curve, not DNL, and holding vp reads a slightly larger DNL at the lowest codes than the filter
does.

## Results

The table gives the runs of the fine bench at the 4.0 GHz band on the present netlists (schematic, 0.15 fF of
wire on every net), each with `signoff sim signoff/slotune.toml fine --corner CORNER` and `SLOTUNE_FINE_WORKERS`
set to 3 or 4, which changes only the wall-clock time. The 3.0 and 4.5 GHz bands have not been run with the
present bench.

| Corner | Band | Mean LSB (ppm) | Mean span (%) | Worst DNL (LSB) | Worst seed | Reversals | CPU (s) | Wall-clock (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 49 | 469.1 | 2.955 | 0.441 | 5 | 0 | 1697 | 568 on 4 workers |
| ss | 12 | 549.8 | 3.464 | 0.445 | 5 | 0 | 2664 | 1138 on 3 workers |
| ff | 142 | 402.5 | 2.536 | 0.403 | 5 | 0 | 1750 | 684 on 3 workers |

Each run gave the worst DNL below (LSB, with the step to the code where it falls):

| Run | tt | ss | ff |
|---|---|---|---|
| 0 (nominal) | +0.177 (1) | +0.107 (20) | +0.092 (1) |
| 1 | +0.222 (1) | +0.194 (40) | +0.182 (40) |
| 2 | −0.303 (20) | −0.301 (52) | −0.278 (20) |
| 3 | +0.258 (2) | −0.255 (32) | −0.232 (32) |
| 4 | −0.250 (52) | −0.252 (52) | −0.232 (52) |
| 5 | +0.440 (8) | +0.445 (8) | +0.403 (8) |
| 6 | +0.220 (36) | +0.226 (36) | +0.212 (36) |
| 7 | +0.313 (8) | +0.306 (8) | +0.288 (8) |
| 8 | +0.384 (8) | +0.414 (20) | +0.373 (20) |

Most of the seeds' worst steps are steps to a multiple of 4, where a four-capacitor cell replaces the three
singles, so that a cell's mismatch against three singles shows. In the nominal run the DNL falls steadily from
the first steps to the last, as the frequency bends with the capacitance. The same seeds are worst at every
corner, since each seed's offsets are the same at every corner.

The CPU time of a corner depends on the machine's load: ss and ff ran beside other benches' runs, and the tt
run here was the quietest. The probes take 45 to 120 CPU-seconds, the nominal run with the decoder 270 to 500
and each seed 160 to 310, so a corner stays well under its budget of 4,300 CPU-seconds.
