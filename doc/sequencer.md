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
| `slotune_integrator` | integral accumulator with 10 fraction bits and the sigma-delta on its LSB |

## Ports

The controller's ports are in the datasheet, section Pins.

## Registers

The register map is in the datasheet, section Registers.

The limits on the fine codes per band step keep a band step from landing the fine code in the stepping zone
at the other end, where the band would run away.

A relock applies CODEn's pump code as it is until the next band step, so the register block refuses a valid
code whose pump code is under the pump map's lowest code. Software that restores a code with pump 0 would
otherwise leave the loop with no proportional path, and pump codes 1 to 3 give 25 to 75% of the crossover
frequency of code 4, under the bandwidth limit (the design review, finding 43). The lowest code is taken from
GAIN at the time of the write, so a code that the controller stored under the same GAIN is always taken. Every
band and fine code is accepted, because a relock from any of them runs as the end of a cold start. Band stepping
moves a fine code in the stepping zone to the next band, and the saturation check flags an end band whose rail
cannot be left. A code written with valid clear is never recalled, and CODEn resets to 0 with pump 0, so such a
write is taken whatever its pump code. Bits 31:19 hold no field, and a write that sets any of them is refused,
since it cannot be a code that the controller stored.

The GAIN reset values are kept together as localparams in `rtl/slotune_regs.sv`. The pump map comes from the
model bench's tables at every corner, the fine codes per band step from those at the typical corner, and the
tracking gear from the loop model:

| Field | Reset | Source |
|---|---|---|
| pump map offset, slope | 5, 1 | the offset and slope with the widest least margin to the bandwidth and peaking limits over the model bench's tables at tt, ss and ff and the four ratios (`python3 -m slotune.loopmodel`). The bands found for N = 12 to 18 in the model bench's cold starts of the continuous-integration run of 1e871c0 (87 to 35 at tt, 32 to 4 at ss, 225 to 113 at ff) get pump codes 6 to 7, 5 to 6 and 8 to 12, which hold the loop bandwidth within 9.97 to 15.61 MHz with at most 1.23 dB of peaking at the tracking gear in that run. The first map (4, 2), chosen at tt alone, gave 23.5 MHz at ff |
| tracking gear | 10 | the Python loop model (`python3 -m slotune.loopmodel`) over the sampler's gain range, from 2/(LSB·T) to √(2/π)/σ: the finest gear that keeps a fifth of the bandwidth and peaking allowances at every corner, ratio and gain. At F = 8 the peaking reached 1.76 dB at the top of the range, and at F = 10 it stays under 0.51 dB (the model guide, section Tracking gear) |
| fine codes per band step | 19 | band_hz and fine_hz of the model tables at tt (`tests/cases/model_tables_tt.json`) at the 4 GHz band (band 48): one band up from fine 60 keeps the frequency 19.23 codes lower and one band down from fine 3 keeps it 19.22 codes higher, and their mean rounds to 19 (`fine_step` in `tests/cases/make_ring_tables.py`, tested in `tests/test_ring_tables.py`). Bands 44 to 53 give 18.84 to 20.18 codes up and 17.08 to 19.22 down, whose means round to 18 or 19. The 18 that the logic bench's tables once gave was the next band's offset at fine 0 in codes of equal period, which leaves out the fine table's shares |

## States

| Code | State | restart | pfd_en | Accumulator | What happens |
|---|---|---|---|---|---|
| 0 | IDLE | 1 | 0 | held | waits for a start or relock, and is entered whenever enable is 0 |
| 1 | TRIAL_HOLD | 1 | 0 | loaded | 4 cycles with the trial band set |
| 2 | TRIAL_COUNT | 0 | 0 | loaded | 32 cycles of feedback counting |
| 3 | TRIAL_SYNC | 1 | 0 | loaded | 2 cycles for the synchroniser, then the trial's bit is decided |
| 4 to 6 | END_HOLD, END_COUNT, END_SYNC | as 1 to 3 | 0 | loaded | the end-band count at fine 0 or 63 |
| 7 | RESTART | 1 | 0 | loaded | one cycle with the dividers held and the pump off, before each closing of the loop |
| 8 | ACQUIRE | 0 | 1 | F = 2 | closes the loop, with band stepping |
| 9 | SETTLE | 0 | 1 | F = 4 | counts lock, with band stepping |
| 10 | TRACK | 0 | 1 | F = 10 | locked, with the feedback tally |
| 11 | FAILED | 1 | 0 | held | fail is high |

The gears given as F = 2 and F = 10 are GAIN's acquisition and tracking gears at their reset values. F = 4 is
fixed. "Loaded" means the accumulator is loaded every cycle with the fine code of the sequence (32 in the
search, 0 or 63 in an end-band count, the stored code in a relock). "Held" means the accumulator, its
sigma-delta residue and the fine code keep their values, so the fine code stays still. The accumulator is also
held whenever enable is 0. busy is high in states 1 to 9.

## Accumulator and gears

The integral accumulator holds the fine code with 10 fraction bits. At gear F each decision adds 2^(10 − F) to
it when the sampler reads early and subtracts the same when late, saturating at both ends, so the fine code
moves by 2^−F codes a decision. A gear above 10 is taken as 10 by the accumulator, and GAIN refuses it. A load
sets the fraction to one half. A first-order sigma-delta adds the fraction to a 10-bit residue every cycle and
raises the fine code by one on each carry, so the fine code's mean over 1024 cycles equals the accumulator to
1/1024 of a code.

| Gear F | Step a decision | Use at the reset values |
|---|---|---|
| 0 | 1 code | |
| 1 | 1/2 code | |
| 2 | 1/4 code | acquisition (ACQUIRE) |
| 3 | 1/8 code | |
| 4 | 1/16 code | settling (SETTLE), fixed |
| 5 to 9 | 1/32 to 1/512 code | |
| 10 | 1/1024 code | tracking (TRACK) |

## Cold start

A write of CTRL with enable and start set begins a cold start. The controller sets m from CTRL.ratio, the band
to 128, the fine code to 32 and the pump from the map, clears lock and fail, and starts the timeout.

The band is found by successive approximation from bit 7 down to bit 0, one trial per bit. Each trial sets the
band with the bit under test raised and holds the dividers for 4 reference cycles (TRIAL_HOLD). restart falls on
the reference edge that opens the count, and the feedback rising edges are counted for the next 32 reference
cycles (TRIAL_COUNT). restart rises again on the edge that closes the count. A count of 32 or more is read as a
ring faster than the target, which has too little capacitance, so the bit is kept. A count under 32 clears it.
The synchroniser delays the count by 2 cycles (TRIAL_SYNC), so a trial takes 38 reference cycles and the 8
trials take 304 cycles (1.22 µs).

The count is not an exact sign of the ring's frequency. The ring runs on while the dividers are held, and the
first feedback edge is caused by the 2M-th ring edge after the release, counting the first ring edge as edge 1.
It therefore comes N − 1 to N ring periods after the release, plus the delays of the restart path and the
dividers, instead of one whole feedback period. A count of 32 then covers a ring from about 3% fast to 1/(32N)
slow (0.26% at N = 12), and a count of 31 can come from a ring a little fast when the delays are long. In the
search this error is far smaller than the fine range, which the closing loop then uses.

The search ends on the highest band that counted fast. Two results need a second look, because the fine code
at 32 does not use the whole fine range:

| Search result | End-band count | Fails on | Otherwise |
|---|---|---|---|
| band 0 (every trial slow) | band 0 at fine 0 | a count of 30 or less | closes from fine 0 |
| band 255 (every trial fast) | band 255 at fine 63 | a count of 33 or more | closes from fine 63 |

The end band fails only on a count that is certainly on the wrong side of the target. The band step is
smallest at band 255, and most of the targets that only band 255 reaches lie within the count's error, where a
plain comparison with 32 would fail them. A count of 31 or 32 closes the loop at the end band, and a target that
is truly out of reach is then caught by the saturation check or the timeout. Any other search result closes
from fine 32 at once.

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
change of the integer part opposite to its previous change. The gear moves to F = 4 (SETTLE) after two turns, or
once the integer part has stayed the same for 8 × 2^F consecutive decisions at the acquisition gear F (the quiet
count, 32 decisions or 128 ns at the reset gear F = 2). The second rule is needed because a loop with a strong
proportional path pulls in without overshoot. Its sampler then follows the sigma-delta toggle, and the
accumulator dithers by one step within a single code and never turns. A steady pull-in moves the integer part
every 2^F decisions, so the count is reached only when the net movement over 8 codes' worth of decisions is
under one code. At an acquisition gear of 8 or more the count is longer than the timeout, and only turns move
the gear. A cycle with the fine code at 0 or 63 restarts the count, because a saturated accumulator is pinned
rather than settled. A band step clears both counts, and a band step in SETTLE returns to ACQUIRE at the
acquisition gear. The move to SETTLE does not ease lock, which still needs the window free of stray edges
described below.

Lock is decided on windows of 64 consecutive reference cycles of the fine code as the decoder receives it,
sigma-delta toggle included. A window is accepted exactly when every code in it lies within ±2 codes of the
window's mean. With the sum S and the highest and lowest codes H and L of the window, that is 64 H − S ≤ 128
and S − 64 L ≤ 128, which needs no division. A window restarts from the current code whenever that code would
make H − L exceed 4, because no window containing both could then pass. A full window that fails the mean test
restarts empty. A band step, and any cycle with the fine code at 0 or 63, restarts the window too, so saturated
cycles never count toward lock.

In ACQUIRE, SETTLE and TRACK the feedback tally described below runs as well. Every cycle of the window
therefore has each feedback edge within half a reference period of its reference edge, counted from the
dividers' release.

When the window is accepted, lock rises, the gear moves to the tracking gear (TRACK), busy falls, and CODEn of
the ratio is written with the band, the window's mean fine code rounded to the nearest code, the pump code and
valid set.

## Tracking and loss of lock

The controller tallies the feedback edges against the reference cycles from each release of the dividers. A
second copy of the Gray feedback count is sampled on the falling ref_clk edge, in the middle of the reference
period (section Feedback counter). In lock every feedback edge sits at a rising reference edge, half a period away
from that sample, so the copy is exact and advances by one every cycle, as does an expected count set at the
release. The two differ only once a feedback edge lies more than half a reference period (2 ns) from its
reference edge. The tally needs no tolerance, and it is taken afresh only at a release, where the PFD starts
from its reset state too.

A difference of either sign is a stray edge. In ACQUIRE, SETTLE and TRACK a stray edge ends lock, steps the band
one step its way and restarts the loop through RESTART from the present fine code. More feedback edges than
reference cycles means a ring that runs fast, which needs a higher band. The upward step is disabled at band 255
and the downward step at band 0, and a rail band step on the same cycle takes precedence. RESTART holds the
dividers and the pump for one cycle and releases them on the next reference edge, so the loop closes again at
zero phase error on the new band. In TRACK the timeout starts again. Lock is also lost when the fine code reaches
0 or 63 in TRACK, and the sequencer then returns to ACQUIRE, where the rail steps the band on the next cycle.

A loop slips a cycle only after its feedback edge has moved more than half a period from its reference edge, so
every slip is preceded by a stray edge, whatever the slip rate. The lock window closes only on 64 cycles without
one, and a stray edge in TRACK drops lock before the slip completes, for any frequency error under a quarter of
the feedback frequency. Lock, the store of CODEn and the driver's
acceptance therefore never come while the loop slips. A tally on the rising-edge count would miss this: the
tri-state PFD holds up to a whole period of phase error, and a loop that has fallen a cycle behind, with its pump
on for most of each cycle, keeps its feedback edge near the wrong reference edge. The sampler then decides on
both sides, the fine code stays as still as in lock, and the rising-edge count can't tell one edge from the
synchroniser's uncertainty.

A frequency error that the proportional path can't hold moves the feedback edge by at least the excess each
cycle. With δ the excess as a share of the feedback frequency, lock falls within 1/(2δ) reference cycles of the
error, plus 2 cycles for the mid-period copy:

| Excess δ | Lock falls after (reference cycles) | Time |
|---|---|---|
| 0.1% | 502 | 2.0 µs |
| 0.5% | 102 | 0.41 µs |
| 1% | 52 | 0.21 µs |
| 2% | 27 | 0.11 µs |
| 7.5% | 9 | 0.036 µs |

An error that the proportional path holds keeps every feedback edge within half a reference period of its
reference edge and does not drop lock. Lock then stays high with the phase error standing until the tracking
gear has moved the fine code to take the error over, up to a rail.

The logic bench measured the tally on commit dcf69e9 (`python3 benches/logic.py`). Its ring follows vp by the
model bench's tables, which hold about +2.5% and −10% at tt. The bench cuts vp's reach on the ring to 0.5% after
lock at N = 16 and then steps the ring, so that the loop slips at 1.5% or more. The bound below is 0.5/1.5% + 3
cycles (the mid-period copy's 2 and the bench's sampling edge):

| Step of the ring | Lock falls after (bound) | Band after the steering | Lock again after the fall | Then |
|---|---|---|---|---|
| +2% | 34 cycles (37) | 50, from 48 | 0.988 µs | lock rose once and held 8192 cycles, fail low, mean phase error magnitude 0.41 ps |
| −2% | 34 cycles (37) | 47, from 48 | 1.336 µs | as above, 0.31 ps |
| +0.1% | never in 8192 cycles | 48 | | the fine code's mean moved 2.64 codes, 2.59 from the tables |

## Relock from stored codes

A write of CTRL with enable and relock set relocks from CODEn of the ratio written. The band, fine and pump codes
are loaded from CODEn and m from the ratio, lock and fail are cleared, the timeout starts, and the sequencer goes
through RESTART into ACQUIRE. The relock then runs as the end of a cold start, at the acquisition gear with band
stepping, because the supply or the temperature may have moved since the codes were stored.

The relock time holds for codes stored at the present supply and temperature. After a change that has moved the
ring further since the store, a relock takes longer than the relock time or ends in a calibration failure, and a
cold start then gives the cold-start time.

The register block checks the valid bit of that CODEn as it takes the write, counting a store to the same CODEn
in the same cycle. When the bit is clear, the write is refused. CTRL keeps its value, fail rises on the next
cycle, and nothing else changes. A locked loop stays in TRACK with its band, fine and pump codes, m, pfd_en,
restart and lock, and a sequence in progress carries on. STATUS then shows lock and fail together. fail stays
high until the next start or relock that is taken. The driver reads CODEn before it writes a relock, so it
never makes such a write.

## Failure

| Cause | When it is flagged |
|---|---|
| End-band count certainly on the wrong side (30 or less at band 0, 33 or more at band 255) | at the end of END_SYNC |
| Fine code saturated at an end band with the error remaining | after 128 decisions pushing outward (early at band 255, late at band 0) while the fine code stays at 63 or 0, in ACQUIRE or SETTLE, counted on through the restarts of stray edges |
| No lock after a start or relock | 2048 reference cycles after the command, or after a loss of lock |
| Relock to a CODEn whose valid bit is clear | on the cycle after the write, with the loop left running |

Band stepping cannot run past either end band, since the outward step is disabled there. Running off an end is
therefore flagged as end-band saturation. A loop whose feedback edges stray at an end band, where the steer is
disabled, restarts there from the same rail code, and its saturation count runs on through the restarts. On
failure the sequencer enters FAILED, where the dividers and the pump are held and the band and fine codes are
kept for inspection. fail stays high until the next start or
relock that is taken. A refused relock raises fail without entering FAILED.

The saturation count is long because of the pull-in after the loop closes. The first feedback edge comes up to
a ring period early, so the sampler decides early until the proportional path has brought the phase round. At
band 255 and fine 63 each of those decisions pushes outward, and at the lowest pump code the pull-in takes some
40 to 60 reference cycles for a target that fine 62 reaches. A target closer to the rail cannot lock anyway,
because the lock window restarts at fine 63.

## Pump map

The pump code is clamp(offset + ((slope × band) >> 5), 4, 15) with the offset and slope of GAIN. It is applied
whenever the band changes and at every cold start. A relock loads the stored pump code, which the map replaces
at the next band step. The register block has its own instance of the map at band 0, which gives the lowest code
that a CODEn write may carry.

## Feedback counter

An 8-bit counter clocked by fb counts rising feedback edges and keeps a registered Gray copy of its value. Two
flip-flops on ref_clk sample the Gray copy, and the result is converted back to binary. Only one Gray bit
changes per feedback edge, so a sample taken during a change reads either the old or the new count. The second
flip-flop gives a metastable first stage a whole reference cycle to resolve. In the search a count is the
difference of two samples taken 32 cycles apart. The value read at a reference edge is the count at the edge
two cycles earlier, which is why a trial ends with 2 cycles of TRIAL_SYNC.

A second pair samples the Gray copy on the falling ref_clk edge and retimes it on the next rising edge, which
gives a metastable first stage half a period. This mid-period count feeds the tally of ACQUIRE, SETTLE and
TRACK. The sequencer reads at a rising edge the count of the falling edge one and a half cycles earlier. The
first feedback edge comes about one reference period after the release, so the expected count is set to −1 in
RESTART, reaches 0 two cycles after the release, and is compared from the third.

The counter is cleared asynchronously while restart is high, which includes reset. Clearing it then is safe,
because restart holds the dividers and fb does not toggle. restart falls on a reference edge and the first
feedback edge comes at least N − 1 ring periods later, which gives the clear its recovery time. In ACQUIRE,
SETTLE and TRACK restart stays low, and the counter and the expected count wrap freely together.

## Reset

rst_n asserts asynchronously and is released on the second rising ref_clk edge after it rises. Every output
takes its reset value as rst_n falls, before any clock edge, apart from the fine code. The accumulator's reset is
synchronous and loads the fine code 32, so the fine output is defined from the first reference edge in reset.

| Output | Reset value | Held from |
|---|---|---|
| bus_rdata | 0 | the falling rst_n |
| bus_error | 0 | the falling rst_n |
| band | 128 | the falling rst_n |
| fine | 32 | the first rising ref_clk edge with rst_n low |
| pump | 4 | the falling rst_n |
| m | 0 | the falling rst_n |
| pfd_en | 0 | the falling rst_n |
| restart | 1 | the falling rst_n |
| lock, fail, busy | 0 | the falling rst_n |

## Verification

`make test` runs `tests/logic/run.sh`, which runs three Icarus benches:

| Bench | What it checks | Result |
|---|---|---|
| `tests/logic/integrator_tb.sv` | accumulator steps at gears 0 to 15, saturation, load, hold and dither average | 27 passed, 0 failed |
| `tests/logic/ctrl_tb.sv` | cold starts, relock, loss of lock, every failure cause, end bands and registers, around a behavioural ring, divider, PFD and sampler | 191 passed, 0 failed |
| `tests/logic/reset_tb.sv` | every output at its reset value while rst_n is low, and no output bit X or Z after the release, with random inputs (seed 20261220) | reset_unknown = 0 |

The reset test starts with rst_n high and pulls it low at 1 ps, so the first reset has a falling edge as a
later one does. It compares every output with the table in section Reset 1 ps after rst_n falls and twice a
cycle until rst_n rises, the fine code from the first rising ref_clk edge. It releases rst_n between clock
edges, runs 512 cycles, and asserts reset again while the random inputs run. Its figure `reset_unknown` counts
every output bit that was unknown at some sample or off its reset value in reset. The test runs alone with
`sh tests/logic/reset.sh BUILD`. It exits with 0 when the count is 0, 1 when it is not, and 2 when it could not
run or printed no count.

The fault `tests/faults/reset_sync_flop.patch` resets the bus_error flip-flop on the clock instead of by rst_n.
`tests/test_logic_bench.py` runs the reset test on a copy of `rtl/` with it applied and requires a failure. The
count is then 1 (`python3 -m pytest -q tests/test_logic_bench.py` on 8ece390), the bus_error bit, which is
unknown from the falling rst_n at 1 ps to the first reference edge.

In `ctrl_tb.sv` the ring runs freely at scale / (C0 + band × CB + fine × CF) GHz with a band step equal to the
reset fine codes per band step. The PFD and pump act as a proportional correction of the next feedback period,
2% of the phase error for each pump unit and at most 100 ps. The divider model counts rising ring edges from the
release as the transistor dividers do, so the first feedback edge comes N − 1 to N ring periods after the
release, and the bench checks this at every release. In the cases at fine 60 of band 255 the ring rises just
after the release, which puts the first feedback edge as early as it can come. In the deadbeat cases the
sampler's decision is instead the sign of the ring's frequency error at the latched codes, which is what a
proportional path that nulls the phase error within every feedback period leaves. Without the quiet count of
"Closing and lock" both deadbeat cases stay in ACQUIRE and fail at the timeout. The main results are these:

| Case | Result |
|---|---|
| Cold start, N = 16 | lock after 436 reference cycles (1.74 µs) |
| Cold start, N = 14 | lock after 450 cycles |
| Relock to N = 16 with the ring 0.2% fast | lock after 112 cycles, pump held off for 1 cycle, no search |
| Ring 1.5% fast in tracking | lock lost at the fine rail, relocked one band up |
| Ring 10% fast in tracking | lock lost on a stray edge after 10 cycles (at most 12 at the correction's 2.5% range), the band steered up to one that reaches the target, lock again 644 cycles after the loss with fail low and the ring on the target to the permille, then held 1000 cycles |
| Ring too slow or too fast for every band | fail after the end-band count (342 cycles) |
| Sampler stuck early | fail at the 2048-cycle timeout |
| Target reachable only at band 0 or band 255 | lock at the end band |
| Target at band 255, fine 60 (the ring three fine codes slow at fine 63), N = 12 | lock at band 255 after 456 cycles |
| The same at pump code 4 (GAIN offset 4, slope 0) | lock at band 255 after 486 cycles |
| Target at band 0, fine 4, N = 18 | lock at band 0 after 454 cycles |
| End band with the target 3% or 1% beyond the fine range | fail on saturation |
| Cold start with the target 1% beyond the fine range of band 0 or band 255 | end-band count of 31 or 32, then fail on saturation 128 to 136 cycles after it |
| GAIN written with fine codes per band step 3 or 57, a tracking gear of 11 or an acquisition gear of 15 | bus_error, GAIN kept; 4, 56 and gears 0 and 10 are taken |
| Bus error left before the cold start at N = 16 | STATUS[8] clear at lock |
| CODE1 written on the edge of the store at N = 16, then on the edge of its own store at N = 14 | the write lands, then the store is kept |
| Relock to the empty CODE3 from lock | fail rises, state, codes, m, pfd_en, restart and lock kept for 64 cycles, CTRL kept; fail held in IDLE and cleared by a relock that is taken |
| Enable cleared after the refused relock, and FAILED after the end-band count | fine code still for 256 cycles |
| Cold start at N = 16 with the deadbeat sampler | lock after 440 cycles, SETTLE entered with no turn |
| Relock to N = 16 from the codes just stored, with the deadbeat sampler | lock after 102 cycles, no search, SETTLE entered with no turn |

The controller synthesises with Yosys to 2624 generic cells, 353 of them flip-flops, with no latch
(`make ctrl_synth` on 9ebf18f):

```
yosys -p "read_slang rtl/slotune_*.sv --top slotune_ctrl; synth -top slotune_ctrl; stat"
```

## Driver

The driver is the controller's bus master. It is written in C, compiled with gcc and linked into the Verilator
model, where a SystemVerilog module steps it through DPI on every rising edge of ref_clk. You queue operations
(cold start, relock, register reads and writes), and the driver carries them out one bus access at a time, with
2 reference cycles for each access. A cold start or relock writes CTRL and then reads STATUS until lock or
failure. A relock first reads the ratio's CODEn and stops with error 6, with no write of CTRL, when its valid bit
is clear. Lock is accepted only after STATUS has shown lock low since the command, and the driver then requires
the valid bit of the ratio's CODEn. The C interface, the d_cosim vectors and the scenarios are described in the
README of the driver folder.

The first error ends the queued sequence and is kept until it is cleared. The error codes, with the cases in
which the driver returns each, are in the datasheet, section Error codes. A refused call makes no bus access.

### Logic bench

The logic bench closes the controller's loops around a behavioural ring in Verilator, with the driver as bus
master, and runs the Icarus reset test. It runs with `make logic`, which is
`signoff sim signoff/slotune.toml logic --corner tt`, and prints `failures` and `reset_unknown`.

The ring's period is interpolated between fine 0 and fine 63 of its band, in the shares of the fine table, so
row changes and single-cell steps are kept. vp moves the ring by the share of its frequency that the model bench
measured at each search-end band over vp from rail to rail, interpolated in band code between them. The pump's
source and sink currents for its code over vp, also from the model bench, charge the filter's Thevenin
resistance in parallel with Cp, and vp stays within the rails. The PFD resets 16 ps after both outputs are high,
is enabled 20 ps after pfd_en rises, as the controller's clock-to-output delay enables it, and its reference
input is delayed by the measured PFD offset. The dividers count rising ring edges from the release as the
transistor dividers do, and the sampler reads fb at the reference edge plus its offset and is retimed on the
falling edge.

The model tables are the model bench's measurements at tt, ss and ff (schematic, 0.15 fF of wire), with the
ring read on the loop's filter, in `tests/cases/model_tables_tt.json`, `model_tables_ss.json` and
`model_tables_ff.json`. `make ring-tables` generates the bench's include `tests/cases/ring_tables.svh` from the
three, and the bench stops if the committed include differs. The tables name the netlists and decks they were
measured from by a SHA-256 (`inputs`), which the model bench writes from `slotune/table_source.py`: the netlists
of the model bench's cells and its ring, filter and pump decks. The bench, and `make model-loop`, stop when the
hash differs from that of the tree, so a changed netlist must be followed by new tables. You regenerate a
corner's tables from a model-bench run at that corner:

```
signoff sim signoff/slotune.toml model --corner ss
make logic-tables TABLE_CORNER=ss RUN="model bench at ss (signoff sim signoff/slotune.toml model --corner ss) on commit ..."
```

`make logic-tables` refuses a run of another corner than tt, ss or ff, of other sources or with another pump map
than GAIN's reset value, names the run in the file (`source`), and regenerates `ring_tables.svh`. The tables at
tt come from the model bench's run on commit 58b7efb, and those at ss and ff from its runs on ca419ce. With them
the search ends at bands 87, 65, 48 and 35 for N = 12, 14, 16 and 18 at tt, as in the model loop at tt. The
results below are from the logic bench on commit dcf69e9 (`python3 benches/logic.py`) on these tables, 447
checks, which took 41 CPU-seconds with the Verilator build.

Every case runs at tt unless its name gives another corner. The bench sets GAIN's fine codes per band step to the
tt tables' value (19 codes from band 48, as in the table of GAIN's reset values) at every corner, as a user
would, while the ring's own band step is 29 codes at ss and 10 at ff. Two bench variables of the behavioural
ring serve single cases. `reach` limits the relative change of the ring's frequency that vp gives, so that a
step of the ring beyond it makes the loop slip. `band_scale` multiplies every band's offset in period from band
48, which scales the ring's band step against GAIN's value. The phase checks read the mean magnitude of the
phase error over 20 feedback edges, so a loop that rings either side of zero can't pass them.

In the deadbeat cases the controller's early input comes from a deadbeat sampler in place of the loop's own. It
decides on the sign of the ring's frequency error at the latched band and fine codes and is retimed on the
falling edge. Without the quiet count of "Closing and lock" both cases end in a calibration failure at the
timeout.

| Case | Checks | Result |
|---|---|---|
| Cold start at N = 12, 14, 16, 18 | no driver error, lock within 3 µs, no fail, 8 count windows of 32 cycles with pfd_en low, CODEn valid and equal to the loop's codes, lock held 200 cycles, mean phase error magnitude within 10 ps, restart released on reference edges | lock after 1.62, 1.57, 1.62 and 1.58 µs |
| Pump map at code 4, N = 12 | as a cold start, and pump code 4 | lock after 1.68 µs |
| Relock 14 to 16 with the ring moved 9 fine codes (0.38%) after storing | CODE2 kept, recall of the stored band, pump held off one cycle, no search, lock within 3 µs, 20-cycle mean phase error magnitude under 10 ps within 1 µs | lock after 0.48 µs, phase settled 0.24 µs after the relock |
| Target reached only at band 0, fine 12, N = 18 | as a cold start, 9 count windows, lock at band 0 | lock after 1.90 µs |
| Target reached only at band 255, fine 60, N = 12 | as a cold start, 9 count windows, lock at band 255 | lock after 1.82 µs |
| Target 10% beyond band 0, N = 18 | fail flag, error 1, within 3 µs, no lock, pump off and dividers held, 9 count windows | fail after 1.37 µs |
| Target 1% beyond fine 63 of band 255, N = 12 | as above | fail after 1.88 µs, on saturation |
| Ring slowed by 15% in lock | lock falls within 128 cycles, STATUS shows it | lock lost after 0.022 µs |
| Misuse refused by the driver | a read of register 7, a write to STATUS and the ratios 15 and 20 refused with their codes and no bus access | all pass |
| Misuse that reaches the controller | a read of register 7 and a write to STATUS give error 3 and a bus_error pulse, and STATUS[8] is set until STATUS is read | all pass |
| Relock to the empty CODE0 from lock at N = 16 | the driver returns error 6 after one read of CODE0 and no CTRL write; a direct relock write raises fail within 3 cycles and keeps state, band, pump, m, pfd_en, restart and lock for 256 cycles, the fine code within 1 and CTRL unchanged; a relock to N = 16 clears fail | fail 1 cycle after the write, all kept |
| Write to CODE1 on the edge of the store at N = 16 (the cold start written directly, the write queued when the lock window holds 63 codes) | the write and the store on the same edge, CODE1 holds the write, CODE2 holds the loop's codes | on the first window, CODE1 written |
| Bus error (read of register 7) before a cold start at N = 16 | as a cold start, with no driver error | lock after 1.62 µs, no error |
| GAIN with fine codes per band step 3 or 57, tracking gear 11 or acquisition gear 15 | error 3, one bus_error pulse and GAIN unchanged for each; 4 and 56 taken; then a cold start at N = 16 | all refused, lock after 1.62 µs |
| CODEn writes out of range after a cold start at N = 16, then CODE2 at the lowest pump code and a relock from it | error 3, one bus_error pulse and CODEn unchanged for pump 0 with valid set on each CODEn, pump 4 (under the lowest code 5) and bits 19 and 31 on CODE2, and pump 3 at map offset 0 and pump 8 at offset 9 on CODE0; pump 4 and 9 taken at those offsets, and pump 0 with valid clear on CODE3; CODE2 with pump 5 taken, the relock from it as each relock below, with pump 5 kept at the stored band | all refused or taken, lock 0.33 µs after the relock at band 48 with pump 5 |
| Fine code in FAILED (target 10% beyond band 0, N = 18) and in IDLE (enable cleared after lock at N = 16) | the fine code still for 1024 cycles in each | 0 cycles moved in either |
| Accumulator at the tracking gear, N = 16 | GAIN resets to gears 2 and 10, gear 11 refused, each of 1024 tracking decisions steps the accumulator by 1, the fine code's mean equals the accumulator in 1024ths of a code within 1/1024 | 35.9375 and 35.9372 codes |
| Cold starts at N = 12, 14, 16, 18 in turn, then relocks to each | each CODEn stored; each relock with no error, the stored band recalled, the pump held off one cycle, no search, lock within 3 µs, CODEn equal to the loop's codes | lock after 0.42, 0.40, 0.40 and 0.39 µs |
| Ring sped up at N = 16 until fine 63 of the locked band falls 4 codes short (1.39%) | lock lost, lock again within 3 µs with no command and no fail, CODE2 rewritten one band up and equal to the loop's codes | lock lost after 107.4 µs at the tracking gear, again 0.42 µs later at band 49 |
| The same with the ring's band step at 0.6 and 1.5 times GAIN's 19 codes (11.33 and 28.50 codes up from fine 60 of band 48) | as above, and the stored fine code within 2 of the code at which the ring's tables reach the target | again 0.55 and 0.38 µs after the loss, at band 49 fine 56 and 39, against 56.14 and 38.93 from the tables |
| Ring stepped by +2% and by −2% at N = 16, with vp's reach cut to 0.5% | lock falls within 37 cycles, lock again within 3 µs with no command and fail low, the band steered the step's way with no search, lock risen once and held 8192 cycles with fail low, mean phase error magnitude within 10 ps, CODE2 equal to the loop's codes | lock lost after 34 cycles each, again 247 and 334 cycles later at bands 50 and 47, 0.41 and 0.31 ps |
| Ring stepped by +0.1% with the same reach | lock high and fail low for 8192 cycles, the fine code's mean moved by the tables' step within half a code | lock held, 2.64 codes moved against 2.59 |
| Relock to N = 16 written in the fourth trial's count of a cold start at N = 12 | lock within 3 µs with fail low; RESTART, ACQUIRE, SETTLE and TRACK after the trials, with no new count window; m 2, the stored band recalled and the pump held off one cycle; CODE0 still empty and one store to CODE2, equal to the loop's codes | lock after 0.36 µs |
| Ratio 2 written with no command while a relock to N = 14 is in ACQUIRE | lock within 3 µs with fail low; RESTART, ACQUIRE, SETTLE and TRACK once with no search; m 1 throughout; CTRL reads ratio 2; the codes stored to CODE1 only, CODE2 kept | lock after 0.35 µs |
| Relock to the empty CODE2 written on the edge that stores CODE2 at N = 16, then a start at N = 12 written on the edge of the next store | the relock taken with fail low, TRACK then RESTART, ACQUIRE, SETTLE and TRACK, the codes just stored recalled with the pump held off one cycle and m 2; then the store to CODE2 lands, a cold start at N = 12 follows with 8 count windows and stores CODE0 | all pass |
| Reset in the fifth trial's count of a cold start at N = 16, after GAIN and CODE1 were written | band 128, fine 32, pump 4, m 0, pfd_en low, restart high, lock, fail, busy and bus_error low, read data 0; CTRL, STATUS and CODE0 to CODE3 read 0 and GAIN 0x1315A2, whose fine codes per band step equal the tables' 19; register 7 still gives the bus error; IDLE held with no count window for 152 cycles; then a cold start at N = 16 | all at their reset values, lock after 1.62 µs |
| Cold start at N = 12 with the deadbeat sampler | as a cold start, and SETTLE entered with fewer than two turns | lock after 1.62 µs, no turn |
| Relock to N = 12 from the codes just stored, with the deadbeat sampler | as each relock above, and SETTLE entered with fewer than two turns | lock after 0.42 µs, one turn |
| Relock 14 to 16 with the ring scaled by 0.97, 0.95 and 0.806 on the relock write, at tt, ss and ff (moved_tt_097 to moved_ff_0806) | the relock written, no cycle with lock high in which the loop slips, no feedback edge more than 500 ps from its reference edge with lock high, then lock with no error, mean phase error magnitude within 10 ps and CODE2 equal to the loop's codes, or the calibration error with fail high | lock rose once, after 1.13, 1.35 and 1.94 µs at tt, 1.14 and 0.99 µs at ss for 0.97 and 0.95, and 1.78, 2.34 and 3.36 µs at ff; at ss the ring scaled by 0.806 is beyond band 0, and the relock ends in the calibration error with lock never high |
| Driver timeout of 200 cycles | error 2 within 210 cycles | error 2 after 0.80 µs |

A check that fails on the present design stays in the bench as a listed miss, with its reason in
`benches/logic.py`, and is printed but not counted. No check is listed at present.

The logic fault `tests/faults/logic_search_sign.patch` keeps the trial bit when the ring counts slow instead of
fast. With it the bench reports 57 failures of 438 checks on commit dcf69e9, since every search runs the wrong
way. Many cases pass all the same, because a loop closed on a wrong band strays and each stray steers the band
back, and the cases whose cold starts fail check fewer stored codes.
