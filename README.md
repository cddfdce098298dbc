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

The integrator crosses into ngspice through d_cosim with kit buffer cells (BUFx2) on the analog side of every
bridge and bridge delays of 1 ps.

## Results

Each figure names the run that made it. Schematic means transistors from the SPICE netlists in `spice/`, with
0.15 fF of wire on every net; no figure here comes from the model or from a doubled-wire-load run yet.

| Row (limit) | tt | ss | ff | Run |
|---|---|---|---|---|
| range_low, osc.fmin_ghz (at most 3.0 GHz) | 1.43 | 0.78 | 2.74 | osc bench, schematic |
| range_high, osc.fmax_ghz (at least 4.5 GHz) | 6.82 | 5.04 | 9.06 | osc bench, schematic |
| band_overlap, osc.overlap_min_pct (at least 25%) | 55.5 | 32.8 | 74.8 | osc bench, schematic |
| divider_top_speed, divider.count_errors (0) | 0 | 0 | 0 | divider bench, schematic |
| lock_typical, loop.lock_error_ps (at most 10 ps) | LOCKFIG | | | loop bench, schematic |
| lock_typical_start, loop.start_error_ps (at least 50 ps) | STARTFIG | | | loop bench, schematic |
| power, loop.power_mw (at most 16 mW) | POWERFIG | | | loop bench, schematic |

The project's own rows for the blocks' budgets:

| Row (limit) | tt | ss | ff | Run |
|---|---|---|---|---|
| pfd_overlap, pfd.overlap_ps (at most 30 ps) | 16.4 | 23.3 | 13.3 | PFD bench, schematic |
| fb_high, divider.fb_high_ns (at least 1.7 ns) | 1.78 | 1.78 | 1.78 | divider bench, schematic |
| fine_decode, decoder.errors (0) | 0 | 0 | 0 | decoder bench, schematic |
| ref_edge, decoder.ref_edge_ps (at most 20 ps) | 11.5 | 16.5 | 8.7 | decoder bench, schematic |
| sampler_decisions, sampler.errors (0) | 0 | 0 | 0 | sampler bench, schematic |

Every other row of the specification is open, with its reason, in `signoff/pending`.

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
