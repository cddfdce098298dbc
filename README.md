# Slotune

Slotune is a 3.0 to 4.5 GHz clock generator for the network-on-chip of a switch die. It is a hybrid PLL on the
ASAP7 predictive FinFET kit at 0.7 V ±5% and −40 to 125 °C, and multiplies a 250 MHz reference by N = 12, 14,
16 or 18. A tri-state PFD and a current-steering charge pump drive a resistor divider and the MOS varactors of a
three-stage ring, which sets the loop's bandwidth. A StrongARM sampler decides early or late on every reference
edge, and an accumulator in SystemVerilog integrates the decisions into the 6-bit code of a matrix-decoded fine
bank, with a first-order sigma-delta on its LSB. An 8-bit binary band bank on every stage sets the range.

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
   |                              ^ ibias|                     | early +----------------+
   |                          +------+   |                     v             ^  c w r s
   |                          | bias |   |   +----------------------+  fine |  lines
   |                          +------+   |   | integrator (d_cosim) |-------+  |
   |                                     |   | accumulator, sigma-  |          |
   |                                     |   | delta on the LSB     |          |
   |                                     |   +----------------------+          |
   |                                     v                                     v
   |   +------+ clk_half +------+   +---------------------------------------------+
   +---| divm |<---------| div2 |<--| ring: 3 x ring_stage, band_cell x 8 a node,  |--n2--> out_buf --> clk_out
       +------+          +------+ n3| varactor a node, fine bank of 15 + 3 cells  |
                                    +---------------------------------------------+
```

The feedback fb goes to the sampler as well as the PFD, and ref_clk clocks the sampler, the integrator and the
decoder, which writes its lines after the falling edge. The integrator crosses into ngspice through d_cosim with
kit buffer cells (BUFx2) on the analog side of every bridge and bridge delays of 1 ps.

## Results

Each figure names the run that made it. Schematic means transistors from the SPICE netlists in `spice/`, with
0.15 fF of wire on every net; no figure here comes from the model or from a doubled-wire-load run yet.

| Row (limit) | tt | ss | ff | Run |
|---|---|---|---|---|
| range_low, osc.fmin_ghz (at most 3.0 GHz) | 1.43 | 0.78 | 2.74 | osc bench, schematic |
| range_high, osc.fmax_ghz (at least 4.5 GHz) | 6.80 | 5.02 | 9.06 | osc bench, schematic |
| band_overlap, osc.overlap_min_pct (at least 25%) | 54.3 | 26.5 | 73.4 | osc bench, schematic, every adjacent pair in range |
| divider_top_speed, divider.count_errors (0) | 0 | 0 | 0 | divider bench, schematic |
| lock_typical, loop.lock_error_ps (at most 10 ps) | 5.7 | | | loop bench, schematic |
| lock_typical_start, loop.start_error_ps (at least 50 ps) | 57.3 | | | loop bench, schematic |
| power, loop.power_mw (at most 16 mW) | 3.53 | | | loop bench, schematic |

The project's own rows for the blocks' budgets:

| Row (limit) | tt | ss | ff | Run |
|---|---|---|---|---|
| pfd_overlap, pfd.overlap_ps (at most 30 ps) | 16.4 | 23.3 | 13.3 | PFD bench, schematic |
| fb_high, divider.fb_high_ns (at least 1.7 ns) | 1.78 | 1.78 | 1.78 | divider bench, schematic |
| fine_decode, decoder.errors (0) | 0 | 0 | 0 | decoder bench, schematic |
| ref_edge, decoder.ref_edge_ps (at most 20 ps) | 11.5 | 16.5 | 8.7 | decoder bench, schematic |
| sampler_decisions, sampler.errors (0) | 0 | 0 | 0 | sampler bench, schematic |

Every other row of the specification is open, with its reason, in `signoff/pending`. The figures above come
from `signoff sim` runs of each bench at each corner on the present netlists; `signoff run` in continuous
integration repeats them.

## The whole transistor loop

The loop bench runs every block in transistors at the typical corner, N = 16, with the integrator acting at
gear F = 2 through d_cosim. It first measures the ring at two fine codes of band 49 to find the code for exactly
4.0 GHz, presets the fine code 4 LSB faster than that, and releases the dividers so that the first feedback
edge lands more than 50 ps from its reference edge. It then runs 40 reference cycles after the start, and
averages the phase error (feedback less reference at half supply) over the last 20. With a 3 ps maximum step
the run took 1256 to 1454 s of CPU on one core in three continuous-integration runs (the other benches run
beside it), and 1407 s in a `signoff sim` run. The loop settles near +6 ps, which is the sampler's aperture delay (5.4 ps
at tt): the integral path holds the sampler's zero, and the PFD's replica delay puts its own zero there too.

![Lock transient](doc/plots/lock_tt.png)

The plot shows the phase error and the fine code at each reference cycle, and vp through the run, from the
loop bench at tt (schematic). Note the ripple of about ±40 mV on vp at the ring frequency, coupled through the
varactors, which the detector bench will have to account for.

![Tuning curves](doc/plots/tuning_tt.png)

The tuning curves come from the osc bench at tt (schematic): every band in range at fine 0 and 63, and every
16th band elsewhere.

## Open margins

The band overlap at the slow corner is 26.5% against 25%, the thinnest margin of the met rows. Its worst pair
is the carry from band 15 to 16, where the band step is 0.73 of the fine span.

## Getting started

The project needs ngspice 45 with OSDI, Icarus Verilog, OpenVAF, the ASAP7 kit under `$PDK_ROOT`, Python 3 with
the packages of `requirements.txt`, and `signoff`, the sign-off command of this machine. `signoff run` judges
every row over the corners, and only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that
failed is on the pending list.

To run the whole transistor loop at the typical corner and print its figures:

```
python3 -m pip install -r requirements.txt && make loop
```

To run the tests:

```
python3 -m pip install -r requirements.txt && make test
```

`make signoff` runs every bench at every corner, as continuous integration does (`bash .ci/run`). A single bench
at one corner runs with `signoff sim signoff/slotune.toml BENCH --corner tt`.

## Repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits |
| `rtl/` | the integral path in SystemVerilog and its d_cosim wrapper |
| `benches/` | the command benches that `signoff` runs, and the behavioural loop |
| `model/` | the Verilog-A ring of the behavioural loop |
| `slotune/` | ngspice runs, waveform measurements and the fine-bank decode, in Python |
| `tests/` | tests of the measurements and the logic |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, the design failures and the plots |
