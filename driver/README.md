# Slotune driver

The driver is the controller's bus master, written in C and compiled with gcc. It runs inside the Verilator
model of the controller, where `slotune_master.sv` calls it through DPI on every rising edge of ref_clk. The C
side cannot wait for the simulator, so the driver is a non-blocking state machine: each call looks at the bus
as the controller left it, advances a queue of operations by at most one bus access, and returns the bus
signals for the next cycle. The same driver serves the d_cosim model that ngspice runs and the logic bench.

| File | Contents |
|---|---|
| `slotune_driver.h`, `slotune_driver.c` | register map, error codes, operation queue and bus state machine |
| `slotune_dpi.c` | the DPI functions, around one driver instance |
| `slotune_driver_pkg.sv` | the DPI imports and the error codes for SystemVerilog |
| `slotune_master.sv` | the bus master module that steps the driver on each reference edge |
| `slotune_cosim.sv` | the controller and the master behind one input and one output vector, for d_cosim |

## Bus timing

An access is driven after a rising edge of ref_clk, sampled by the controller on the next rising edge, and its
read data and bus_error are taken on the edge after that. Every access therefore takes 2 reference cycles, and
the driver never has two accesses in flight, so a bus_error pulse always belongs to the access just completed.

## Operations

Each call of the API below queues one operation and returns at once. The queue holds 32 operations, which run
in order.

| Function | Operation |
|---|---|
| `slotune_init(d)` | clear the driver, with a timeout of 4096 reference cycles |
| `slotune_cold_start(d, n)` | cold start at N = 12, 14, 16 or 18, then wait for lock or failure |
| `slotune_relock(d, n)` | read CODEn of N, relock to N from its stored codes, then wait for lock or failure |
| `slotune_preset_relock(d, n, code)` | write CODEn of N with band, fine and pump (`code[17:0]`) and the valid bit, then relock with no read of CODEn; a CODEn write that the controller refuses ends with error 3 and no relock |
| `slotune_read(d, addr)` | read a register; the data is kept in `last_rdata` |
| `slotune_write(d, addr, value)` | write CTRL, CODE0 to CODE3 or GAIN; a write that the controller refuses ends with error 3 |
| `slotune_read_raw(d, addr)`, `slotune_write_raw(d, addr, value)` | access any address, for bus tests |
| `slotune_wait(d, cycles)` | wait a number of reference cycles |
| `slotune_mark(d, level)` | set the marker output |
| `slotune_scenario(d, scenario, ratio)` | queue one of the d_cosim scenarios below |
| `slotune_clock(d, in, out)` | advance by one rising reference edge |
| `slotune_clear(d)` | clear the error code after it has been read |

A cold start writes CTRL with enable, the ratio and start. A relock first reads CODEn of the ratio, and when its
valid bit is clear it stops with error 6 and makes no write of CTRL. Otherwise it writes enable, the ratio and
relock. A preset relock skips the read, since it has just written CODEn with the valid bit, and its relock write
stays on the seventh edge, where the closed-loop runs expect it. After the write the driver reads STATUS on
every other cycle. Lock is accepted only after a STATUS read since the command has shown lock low, so the lock
of an earlier sequence is never taken for the new one. The fail flag is believed once a STATUS read has shown
the command taken (busy high, or lock and fail both low), or after 16 reads. At lock the driver reads the CODEn
register of the ratio and requires its valid bit. The command clears STATUS[8] in the controller, so only a bus
error after the command fails the sequence.

The first error ends the sequence: the queue is emptied, the code is kept until `slotune_clear`, and every call
that queues an operation returns it. A refused call makes no bus access.

The driver does not check the values that it writes to GAIN and CODEn, because the lowest pump code that CODEn
takes depends on GAIN. The controller refuses a write out of range with bus_error, the driver stops with error 3
after that access, and the register keeps its value. A preset relock whose pump code is under the map's lowest
code therefore stops after its CODEn write, and the relock is never written. The ranges are in the datasheet,
section Registers.

## Error codes

The error codes, with the cases in which the driver returns each, are in the Slotune datasheet, section Error
codes.

## d_cosim model

`make cosim` builds `build/cosim/slotune_cosim.so` from `slotune_cosim.sv`, the controller and the driver
objects, with ngspice's own script (`ngspice vlnggen`). Verilator reorders the ports of the top module, so the
model has exactly one input vector and one output vector. The first node listed on the d_cosim line is the MSB
of each vector. The model line needs a delay of 1 ps, like every bridge:

```
.model ctrl d_cosim simulation="./slotune_cosim.so" delay=1p

actrl [ref_d rst_d fb_d early_d s1_d s0_d r1_d r0_d
+  pre_d pp3 pp2 pp1 pp0 pf5 pf4 pf3 pf2 pf1 pf0 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0]
+ [b7 b6 b5 b4 b3 b2 b1 b0 f5 f4 f3 f2 f1 f0 p3 p2 p1 p0 m1 m0
+  pfd_en restart lock fail busy marker done e2 e1 e0] ctrl
```

| Input bits | Signal |
|---|---|
| 26 | ref_clk |
| 25 | rst_n, for the controller and the driver |
| 24 | fb |
| 23 | early |
| 22:21 | scenario |
| 20:19 | ratio of scenarios 1 and 4 (0 to 3 for N = 12, 14, 16, 18) |
| 18 | preset, which selects scenario 4 whatever the scenario bits say |
| 17:14 | pump code of scenario 4 |
| 13:8 | fine code of scenario 4 |
| 7:0 | band code of scenario 4 |

Bits 17:0 follow CODEn[17:0], and the driver adds the valid bit. A pump code under the map's lowest code (5 at
GAIN's reset value) is refused by the controller, and scenario 4 then ends with error 3.

| Output bits | Signal |
|---|---|
| 29:22 | band[7:0] |
| 21:16 | fine[5:0] |
| 15:12 | pump[3:0] |
| 11:10 | m[1:0] |
| 9 | pfd_en |
| 8 | restart |
| 7 | lock |
| 6 | fail |
| 5 | busy |
| 4 | marker, high from the relock write of scenario 2 to the end |
| 3 | done, the scenario has ended and the error code is final |
| 2:0 | the driver's error code |

d_cosim does not pass `sim_args` to a Verilator model, so the deck chooses the scenario and its codes with
input bits tied to a constant (`d_pullup` or `d_pulldown`). The driver reads them on the first rising
reference edge after rst_n rises. Its first access is driven after the fourth edge and sampled on the fifth.
Release rst_n between reference edges, or the first edge may or may not count.

| Scenario | Sequence |
|---|---|
| 0 | none: the driver makes no access |
| 1 | cold start at the ratio of the two ratio bits, ending at lock or failure; this is also the run for a target that no band reaches, which ends with error 1 |
| 2 | cold start at N = 16, cold start at N = 14, 32 reference cycles in lock (the relock's read of CODE2 takes the last 2), then marker rises and the relock to N = 16 is written; done at lock |
| 3 | a read of the unknown register 7, which ends with error 3 |
| 4 | preset relock at the ratio bits: CODEn is written with the preset codes, then the relock, after which STATUS is polled until lock, failure or the timeout; CODEn is sampled on the fifth edge and the relock on the seventh |

In scenario 2 the codes of N = 16 are stored before marker rises and recalled after it, so a bench that moves
its ring when marker rises tests relock from codes that no longer fit, and marker also times the relock.

Two decks in `tests/cases` run the model in ngspice with no feedback (`tests/test_cosim.py`). In
`cosim_reset.sp` it leaves reset with the band at 128, searches, counts band 0 again, raises the fail flag and
returns error 1. In `cosim_preset.sp` it relocks from band 49, fine 36 and pump 7 with no search.

## Limits

`slotune_dpi.c` keeps a single driver, and the shim of vlnggen keeps its output state in static storage, so a
simulation can hold only one instance of the model.
