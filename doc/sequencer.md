# Controller

The controller `slotune_ctrl` calibrates the ring, closes the loop and keeps it locked. It runs in the
reference-clock domain, apart from a feedback edge counter clocked by fb. A cold start searches the 8-bit band
code by counting feedback edges, then closes the loop through the integral accumulator and raises the lock flag
when the fine code has settled. The codes found are stored for the ratio, so that a later change of ratio
relocks from them without a search. The logic is synthesisable SystemVerilog in `rtl/`, one module a file.

| Module (file) | Contents |
|---|---|
| `slotune_ctrl` | top level |
| `slotune_reset_sync` | reset synchroniser |
| `slotune_regs` | bus registers and the stored codes |
| `slotune_fb_counter` | Gray-coded feedback counter and its synchroniser |
| `slotune_sequencer` | state machine, band search, band stepping, gears, failure and loss of lock |
| `slotune_pump_map` | pump code from the band code |
| `slotune_lock` | lock window on the fine code |
| `slotune_integrator` | integral accumulator with the sigma-delta on its LSB |

`rtl/integrator_cosim.sv` wraps the accumulator alone for the transistor loop bench and is not part of the
controller.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | 250 MHz buffered reference |
| rst_n | in | 1 | asynchronous reset, active low |
| fb | in | 1 | divider output, asynchronous to ref_clk |
| early | in | 1 | sampler decision retimed on ref_clk (1 means the feedback edge came first, so the ring is fast) |
| bus_valid, bus_write | in | 1 | bus access, sampled at the rising ref_clk edge |
| bus_addr | in | 3 | register address |
| bus_wdata | in | 32 | write data |
| bus_rdata | out | 32 | read data, valid the cycle after a read access and 0 otherwise |
| bus_error | out | 1 | pulse the cycle after an access to address 7 or a write to STATUS |
| band | out | 8 | band code, the same on all three stages |
| fine | out | 6 | fine code, latched by the fine decoder after the falling ref_clk edge |
| pump | out | 4 | pump code (4 to 15 units) |
| m | out | 2 | divm code, M = 6 + m |
| pfd_en | out | 1 | low holds the PFD in reset and the pump off |
| restart | out | 1 | high holds div2 and divm, released on a rising ref_clk edge |
| lock, fail, busy | out | 1 | flags |

Every output comes from a flip-flop, apart from busy, which is decoded from the state register.

## Registers

| Addr | Name | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0 | CTRL | [0] | enable | read, write | 0 |
| | | [2:1] | ratio (0 to 3 for N = 12, 14, 16, 18) | read, write | 0 |
| | | [3] | start, a 1 begins a cold start | write, reads 0 | 0 |
| | | [4] | relock, a 1 relocks from CODEn of the ratio | write, reads 0 | 0 |
| 1 | STATUS | [0] | lock | read | 0 |
| | | [1] | fail | read | 0 |
| | | [2] | busy | read | 0 |
| | | [7:4] | state (table below) | read | 0 |
| | | [8] | a bus error since the last STATUS read, cleared by the read | read | 0 |
| 2 to 5 | CODE0 to CODE3 | [7:0] | band | read, write | 0 |
| | | [13:8] | fine | read, write | 0 |
| | | [17:14] | pump | read, write | 0 |
| | | [18] | valid | read, write | 0 |
| 6 | GAIN | [3:0] | acquisition gear | read, write | 2 |
| | | [7:4] | tracking gear | read, write | 8 |
| | | [11:8] | pump map offset | read, write | 4 |
| | | [15:12] | pump map slope | read, write | 1 |
| | | [21:16] | fine codes per band step | read, write | 29 |
| 7 | none | | | bus_error | |

Unlisted bits read as 0 and ignore writes. A write to STATUS changes nothing and raises bus_error. A write to
CTRL takes effect on the next reference cycle, with the ratio written in the same access. When start and relock
are both written as 1, the cold start is taken. The controller's store at lock overrides a bus write to the same
CODEn in the same cycle.

The GAIN reset values of the pump map and of the fine codes per band step are placeholders, kept together as
localparams in `rtl/slotune_regs.sv`, until the model bench gives measured values. The fine codes per band step
must lie between 4 and 56, or a band step lands the fine code in the stepping zone at the other end.

## States

| Code | State | restart | pfd_en | Accumulator | What happens |
|---|---|---|---|---|---|
| 0 | IDLE | 1 | 0 | held | waits for a start or relock, and is entered whenever enable is 0 |
| 1 | TRIAL_HOLD | 1 | 0 | loaded | 4 cycles with the trial band set |
| 2 | TRIAL_COUNT | 0 | 0 | loaded | 32 cycles of feedback counting |
| 3 | TRIAL_SYNC | 1 | 0 | loaded | 2 cycles for the synchroniser, then the trial's bit is decided |
| 4 to 6 | END_HOLD, END_COUNT, END_SYNC | as 1 to 3 | 0 | loaded | the end-band count at fine 0 or 63 |
| 7 | RESTART | 1 | 0 | loaded | one cycle with the dividers held and the pump off |
| 8 | ACQUIRE | 0 | 1 | F = 2 | closes the loop, with band stepping |
| 9 | SETTLE | 0 | 1 | F = 4 | counts lock, with band stepping |
| 10 | TRACK | 0 | 1 | F = 8 | locked, with check counts |
| 11 | FAILED | 1 | 0 | held | fail is high |

The gears given as F = 2 and F = 8 are GAIN's acquisition and tracking gears at their reset values. F = 4 is
fixed. "Loaded" means the accumulator is loaded every cycle with the fine code of the sequence (32 in the
search, 0 or 63 in an end-band count, the stored code in a relock). "Held" means the accumulator keeps its
value. busy is high in states 1 to 9.

## Cold start

A write of CTRL with enable and start set begins a cold start. The controller sets m from CTRL.ratio, the band
to 128, the fine code to 32 and the pump from the map, clears lock and fail, and starts the timeout.

The band is found by successive approximation from bit 7 down to bit 0, one trial per bit. Each trial sets the
band with the bit under test raised and holds the dividers for 4 reference cycles (TRIAL_HOLD). restart falls on
the reference edge that opens the count, and the feedback rising edges are counted for the next 32 reference
cycles (TRIAL_COUNT). restart rises again on the edge that closes the count. Because the dividers restart on a
reference edge and the first feedback edge comes one whole feedback period after the release, a count of 32 or
more exactly means that the ring is faster than the target. The ring then has too little capacitance, so the
bit is kept. A count under 32 clears it. The synchroniser delays the count by 2 cycles (TRIAL_SYNC), so a trial
takes 38 reference cycles and the 8 trials take 304 cycles (1.22 µs).

The search ends on the highest band that counted fast. Two results need a second look, because the fine code
at 32 does not use the whole fine range:

| Search result | End-band count | Passes when | On a pass | On a miss |
|---|---|---|---|---|
| band 0 (every trial slow) | band 0 at fine 0 | count of 32 or more | closes from fine 0 | fail |
| band 255 (every trial fast) | band 255 at fine 63 | count under 32 | closes from fine 63 | fail |

Any other result closes from fine 32 at once.

## Closing and lock

The loop closes through RESTART, which holds the dividers and the pump for one cycle. On the next reference edge
restart falls and pfd_en rises together. A relock from a running loop therefore holds the pump off for exactly
one reference cycle. Since pfd_en rises a clock-to-output delay after that edge, the PFD first compares the
next reference edge with the first feedback edge.

In ACQUIRE the accumulator integrates the sampler's decisions at the acquisition gear, starting from the fine
code of the search. When the fine code reaches 60 to 63, the band steps up by one (more capacitance) and the
accumulator is loaded with the fine code less the fine codes per band step. When it reaches 0 to 3, the band
steps down and the fine code moves up by the same amount. The pump code follows the new band. At band 255 the
upward step is disabled, and at band 0 the downward step, so the fine code uses its whole range there.

The accumulator's integer part (the fine code without the sigma-delta toggle) is watched for turns. A turn is a
change of the integer part opposite to its previous change. After two turns the gear moves to F = 4 (SETTLE).
A band step clears the turn count, and a band step in SETTLE returns to ACQUIRE at the acquisition gear.

Lock is decided on windows of 64 consecutive reference cycles of the fine code as the decoder receives it,
sigma-delta toggle included. A window is accepted exactly when every code in it lies within ±2 codes of the
window's mean. With the sum S and the highest and lowest codes H and L of the window, that is 64 H − S ≤ 128
and S − 64 L ≤ 128, which needs no division. A window restarts from the current code whenever that code would
make H − L exceed 4, because no window containing both could then pass. A full window that fails the mean test
restarts empty. A band step, and any cycle with the fine code at 0 or 63, restarts the window too, so saturated
cycles never count toward lock.

In SETTLE the 32-cycle check count described below runs as well, and lock also needs the last check count to
be 31 to 33. A loop that slips cycles gives the sampler balanced decisions and holds the fine code as still as a
locked loop does. Without this condition such a loop is flagged as locked.

When both conditions hold, lock rises, the gear moves to the tracking gear (TRACK), busy falls, and CODEn of the
ratio is written with the band, the window's mean fine code rounded to the nearest code, the pump code and
valid set.

## Tracking and loss of lock

In TRACK band stepping is off. Every 32 reference cycles the controller compares the feedback edges counted in
those cycles with 32. Lock is lost when the fine code reaches 0 or 63, or when a check count is 30 or less, or 34
or more. lock then falls, busy rises, the timeout restarts, and the sequencer returns to ACQUIRE at the
acquisition gear with band stepping enabled. A fine code at a rail therefore steps the band on the next cycle.

## Relock from stored codes

A write of CTRL with enable and relock set relocks from CODEn of CTRL.ratio. When its valid bit is clear, fail
rises at once and the sequencer stops in FAILED. Otherwise the band, fine and pump codes are loaded from CODEn
and m from the ratio, lock and fail are cleared, the timeout starts, and the sequencer goes through RESTART into
ACQUIRE. The relock then runs exactly as the end of a cold start, at the acquisition gear with band stepping,
because the supply or the temperature may have moved since the codes were stored.

## Failure

| Cause | When it is flagged |
|---|---|
| End-band count on the wrong side | at the end of END_SYNC |
| Fine code saturated at an end band with the error remaining | after 16 decisions pushing outward (early at band 255, late at band 0) while the fine code stays at 63 or 0, in ACQUIRE or SETTLE |
| No lock after a start or relock | 2048 reference cycles after the command, or after a loss of lock |
| Relock from a CODEn whose valid bit is clear | on the command |

Band stepping cannot run past either end band, since the outward step is disabled there. Running off an end is
therefore flagged as end-band saturation. On failure the sequencer enters FAILED, where the dividers and the pump
are held and the band and fine codes are kept for inspection. fail stays high until the next start or relock.

## Pump map

The pump code is clamp(offset + ((slope × band) >> 5), 4, 15) with the offset and slope of GAIN. It is applied
whenever the band changes and at every cold start. A relock loads the stored pump code, which the map replaces
at the next band step.

## Feedback counter

An 8-bit counter clocked by fb counts rising feedback edges and keeps a registered Gray copy of its value. Two
flip-flops on ref_clk sample the Gray copy, and the result is converted back to binary. Only one Gray bit
changes per feedback edge, so a sample taken during a change reads either the old or the new count. The second
flip-flop gives a metastable first stage a whole reference cycle to resolve. A count is the difference of two
samples taken 32 cycles apart. The value read at a reference edge is the count at the edge two cycles earlier,
which is why a trial ends with 2 cycles of TRIAL_SYNC.

The counter is cleared asynchronously while restart is high, which includes reset. Clearing it then is safe,
because restart holds the dividers and fb does not toggle. restart falls on a reference edge and the first
feedback edge comes a whole feedback period later, which gives the clear its recovery time. In SETTLE and TRACK
restart stays low and the counter wraps freely.

## Reset

rst_n asserts asynchronously and is released on the second rising ref_clk edge after it rises. The accumulator's
reset is synchronous and loads the fine code 32, so the fine output is defined from the first reference edge in
reset. After reset the band is 128, the pump code 4, m 0, restart high, pfd_en low and every flag low.

## Verification

`make test` runs `tests/logic/run.sh`, which runs three Icarus benches:

| Bench | What it checks | Result |
|---|---|---|
| `tests/logic/integrator_tb.sv` | accumulator steps, saturation, load and dither average | 22 passed, 0 failed |
| `tests/logic/ctrl_tb.sv` | cold starts, relock, loss of lock, every failure cause, end bands and registers, around a behavioural ring, divider, PFD and sampler | 93 passed, 0 failed |
| `tests/logic/reset_tb.sv` | output bits X or Z after reset with random inputs (seed 20261220) | reset_unknown = 0 |

The reset test runs alone with `sh tests/logic/reset.sh BUILD`. It exits with 0 when no output bit was
unknown, 1 when some were, and 2 when it could not run or printed no count.

In `ctrl_tb.sv` the ring runs at scale / (C0 + band × CB + fine × CF) GHz with a band step of 29 fine codes,
and the PFD and pump act as a proportional correction of the next feedback period limited to 100 ps. Its main
results are these:

| Case | Result |
|---|---|
| Cold start, N = 16 | lock after 510 reference cycles (2.04 µs) |
| Cold start, N = 14 | lock after 410 cycles |
| Relock to N = 16 with the ring 0.2% fast | lock after 108 cycles, pump held off for 1 cycle, no search |
| Ring 1.5% fast in tracking | lock lost at the fine rail, relocked one band up |
| Ring 10% fast in tracking | lock lost on the first check count, no false lock, fail 2048 cycles later |
| Ring too slow or too fast for every band | fail after the end-band count (342 cycles) |
| Sampler stuck early | fail at the 2048-cycle timeout |
| Target reachable only at band 0 or band 255 | lock at the end band |
| End band with the target 3% or 1% beyond the fine range | fail on saturation |

The controller synthesises with Yosys to 2400 generic cells, 307 of them flip-flops (`make ctrl_synth`):

```
yosys -p "read_slang rtl/slotune_*.sv --top slotune_ctrl; synth -top slotune_ctrl; stat"
```

## Driver
