# Design failures

Each entry is a failure met while designing, with its cause and the fix that stands in the design now.

## Oscillator

**The initial operating point of the ring bench would not solve.** With `.ic` forcing two ring nodes and the
band plates floating, ngspice found no starting point. The osc bench starts its transient with `uic` and sets
n1, n2 and vp by `.ic`, so vp does not start at 0 V.

**The frequency drifted for about 2.5 ns after each code step.** Through the 6 kΩ filter the varactors'
nonlinear charge moves the mean of vp after a step. The osc bench drives vp through a few hundred ohms so each
code settles within its dwell. The loop sees the same shift of vp after a band step, which the integral path
absorbs.

**Floating band plates settled slowly.** With rvt switches an off plate creeps to its level through
subthreshold leakage for many cycles. The band switches are slvt devices, which settle within about two cycles.

**The band step and the lowest frequency could not both be met with inverters at twice minimum length.** The
fixed capacitance was too small a share of the node. The ring inverters use l=110n, which also lowers flicker
noise.

**The fine capacitors lost their effect at the top of the range.** A 2-fin decode gate could not hold the
capacitors' channel node against the current drawn by the ring node. The decode gate's pull-down has 12 fins.

**The band overlap read high at the carries.** A band switch that turns off leaves its plate floating, and the
ring runs 0.1 to 0.5% fast for about a nanosecond while the plate settles. A 0.6 ns wait measured that tail, and
measuring only the pairs at multiples of 16 hid the lower carries; together they gave 32.8% at ss. The osc
bench measures every adjacent pair in range, and its wait grows with the capacitance switched off. The ss
figure is 26.5%.

**The ring started slowly at the slow corner.** It runs up to 0.07% slow for about 8 ns after start-up. Each
sweep run of the osc bench waits a start-up time set for its corner.

**The band overlap had too little margin at the slow corner.** The band step was 0.46 of the fine span at tt and
0.73 at ss, where the overlap read 26.5% against 25%, and 21.3% with every wire load doubled (worst pair 15 to
16). The band unit could not shrink, since range_low at ff and range_high at ss each keep only about 10% of
margin. The fine capacitors have 13 fins in place of 10 (LSB near 466 ppm and span near 2.9% at 4 GHz at tt),
and the osc bench with doubled wire loads now gives 43.9% at ss, 63.0% at tt and 77.3% at ff (schematic,
0.3 fF, `SLOTUNE_CWIRE_FF=0.3 signoff sim signoff/slotune.toml osc --corner CORNER`, a setting that is now
the run parameter `--at cwire_ff=0.3`), with fmin 2.72 GHz at ff
and fmax 4.97 GHz at ss.

**A fine cell's capacitance followed the state of its lines.** The decode gate drove the capacitors' channel
node itself, so the pull-down stack in series with the node, and with it the cell's effective capacitance at
4 GHz, depended on whether c or r had turned the cell on. Each cell now buffers its decode and drives the
channel node through one inverter, sized by the capacitance it carries.

**The fine bench read a DNL of 0.4 LSB with no mismatch.** At a 5 ps maximum step the integration error of the
ring's edges scatters each code's period, and the nominal table at tt read 0.42 LSB (0.14 LSB rms). Crossings of
all three ring nodes on both edges, or interpolated with a cubic, did not remove the scatter, nor did gear
integration (maxord 2), which also ran 1200 to 2400 ppm slow. At 5 ps with reltol 1e-4 ngspice took as many
time points as at 2 ps, a 10 ps step with trtol 1 was slower still, and KLU and device bypass did not shorten
the run, whose time goes into evaluating the devices (about 3 Newton iterations a time point whatever vntol,
reltol or chgtol). A set of nominal runs at tt, band 48, measured the scatter against a 1 ps run:

| Maximum step | Sources | DNL against the 1 ps run, rms (LSB) | Largest difference (LSB) | CPU (s) |
|---|---|---|---|---|
| 2 ps | pwl | 0.017 | 0.046 | 1064 |
| 3 ps | smooth, trtol 1000 | 0.054 | 0.149 | 765 |
| 4 ps | pwl | 0.087 | 0.207 | 632 |
| 4 ps | pwl, trtol 1000 | 0.100 | 0.288 | 625 |
| 4 ps | smooth, trtol 1000 | 0.098 | 0.259 | 615 |

The smooth sources (tanh edges with no corners) with truncation control held off gave a regular grid of time
points, which did not help, so the scatter is not the grid's phase against the ring's edges. The fine bench
steps at most 2 ps and carries about 0.02 LSB rms of integration error. With vp on the filter it cost about 16
CPU-minutes a seed; with vp and the seeds' fine lines driven through 300 Ω it costs about 3 to 5.

**Straight-line edge times scattered the fine steps at a 2 ps step.** Interpolating each crossing linearly
between time points moved the steps of one run by up to 0.04 LSB from one window to the next (0.013 LSB rms). A
cubic through the four points about each crossing brings this to 0.014 LSB (0.002 LSB rms), which lets the
windows shrink to 1.0 ns. At a 5 ps step the cubic did not help, because the integration error dominated there.

**The fine bench at ss stopped with two edges in a window.** At 1.0 ns a code the windows were 0.8 ns long, and
seed 8 at ss runs as slow as 3.64 GHz, so one window held only two rising edges. A code lasts 1.2 ns, whose
1.0 ns windows hold three edges down to 3.0 GHz.

**The osc bench stopped at 4 ps.** A 4 ps maximum step halved the bench's CPU time at ss (797 against 1495
CPU-seconds) with the same figures (fmin 0.774 GHz, fmax 4.994 GHz, overlap 48.2%), but in a continuous-
integration run the first sweep stopped with a time step too small at tt (3.0 ns in) and ff (0.29 ns in),
with a singular matrix at the internal drain nodes of the fine bank's MOS capacitors. The bench steps at most
2 ps.

**The osc bench stopped at 4 ps through start-up and settling.** With 4 ps steps outside the measured windows and
2 ps inside them, the runs at tt stopped 2.8 ns into start-up with a time step too small at vp. The bench keeps
2 ps throughout and saves its time with two runs a pass in place of four, and a wait of 0.15 ns after a fine step
within a band.

**The fine bench's band probe stopped at ff.** At a 5 ps step the first probe stopped with a time step too
small at vp 87 ps into the run. The probes step at most 2 ps, as the sweep does.

## Detector and pump

**Reset overlap of 160 ps at the slow corner.** The kit's resettable flip-flop takes 93 ps from reset to output
at ss. The outputs are now cut by a delayed NOR of both flip-flop outputs rather than by the reset alone, with an
inverter pair to sharpen each flip-flop output.

**A C-element mask was too slow.** A majority-gate mask with feedback took 32 to 40 ps and left 60 to 100 ps of
overlap. It was replaced by a NOR gate and two 1-fin inverters.

**A runt up pulse at the slow corner.** Slow flip-flop edges made the overlap pulse a runt, so the down current
won and left −1 fC each cycle. The pump's first up inverter has a strong pull-down, which brings it to −0.34 fC.

**The reset overlap stayed above 30 ps at the slow corner.** The mask's delay stage, the mask devices and the
pump's switch drivers were resized over ten recorded attempts. The down steering switch now turns on before its
dump switch turns off, because in the gap with both off the down rail fell near ground and vp recharged it on
every pulse. The overlap is 23 ps at ss.

**No operating point below about 0 °C.** The kit's resettable flip-flop alone has no DC solution in ngspice at
−20 and −40 °C, at any process corner. The PFD bench starts with `uic` and `.ic` on vp, and skips the start-up
edges.

## Sampler

**Time step too small at the fast corner.** With a 5 ps maximum step ngspice doubled the step through the
latch's regeneration, accepted a point at which a latch output overshot the supply by 34 mV, and could not go on
from it at any step. The sampler bench holds the step at 1 ps. A larger absolute tolerance, a shunt on every
node and gear integration did not help.

**The fine sweep at the fast corner gave one answer throughout.** The sampler's hysteresis (0.2 to 0.5 ps) was
wider than the shuffled sweep around the aperture, so every decision followed the one before it. The bench
sweeps up from a forced early decision and down from a forced late one, and takes the aperture as the mean of
the two flip points.

**The latch's DC operating point did not solve at the fast corner.** The precharged latch has floating drains and
bistable nodes. The bench starts with `uic` and ignores the first clock edge.

**Kit gates in the set-reset latch and the retiming flip-flop stalled the solver.** Both are written in
transistors inside the sampler.

**The sampler bench stopped with 10 and 20 ps steps between its edges.** At tt the runs stopped with a time
step too small at the clock driver, 0.66 and 1.05 ns after a rising clock edge, because a decision a tenth of a
ps from the aperture first follows the decision before it and flips about a nanosecond later, still in the
clock's high phase. The step bound allows 1 ps around every edge of clk and d, at most 4 ps through the rest of
the high phase and 20 ps only in the low phase.

**Matching buffers on both of the PFD's inputs failed the PFD bench.** With the aperture replica moved into the
sampler, two rvt inverters on each PFD input stopped the bench at every corner with no offset whose charge lay
within its tolerance. The bench places fb by the delay from ref to the PFD's internal ref_clk and takes fb
straight to its flip-flop, so the 8.7, 11.9 and 6.5 ps of buffer skewed every offset (about 2 fC at zero at
tt). Both inputs now reach their flip-flop clocks through equal 100 Ω wires.

**The first replica in the sampler held the loop 1.2 ps early at tt.** A 3-fin first stage gave a mean static
phase of −1.19 ps where the sampler bench's aperture predicted 0.4 ps late: the replica keeps the sense
amplifier's kickback off the data pin, and the offset that the kickback made went with it. A 4-fin first stage,
0.5 ps faster, is used.

## Logic and bridges

**The fine code reached the analog side 1 ns after each clock edge.** d_cosim has its own `delay` parameter,
which defaults to 1 ns like the bridges' delays. Every d_cosim model line sets `delay=1p`.

**Kit cells took about 20 Newton iterations a time point.** The kit's parasitic netlists hold resistors of
10 µΩ, which make the current test of each Newton step fail on rounding. An absolute current tolerance of 1 nA
(`abstol=1e-9`, set once for every simulation) brings them back to about 2 iterations, with the same delays to
the femtosecond.

**ivlng could not open the compiled logic.** It opens `sim_args` literally and ngspice lowers its case. The
compiled file is written into the run folder under a lower-case name with its extension.

## Controller and driver

**A false lock while the ring slipped cycles.** With the ring 10% off, the sampler's decisions were balanced, the
fine code sat still, and lock was flagged again and again. Lock then also needed 32 cycles in the F = 4 state
without a slip of the feedback count, a rule that the exact tally below has since replaced.

**A slipping loop kept its lock flag.** In the model loop at tt, a −1.9% step of the ring while tracking railed
vp, and the loop slipped continuously with its fine code near 35. The tracking check compared the feedback edges
of each 32-cycle window with 32 and tolerated 31 to 33, so a loop slipping one cycle in 53 never tripped it, and
lock stayed high to the end of the run at all four ratios. The controller then tallied feedback edges against
reference cycles since lock, tolerated the synchroniser's one edge once rather than in every window, and dropped
lock when the difference reached 2, with the slip's sign steering the band by one step at a time. The exact
tally below has since replaced that count.

**Lock rose on a loop that still slipped, after a relock from codes that the ring had left.** In the logic bench
on dd8ec7c, relocks from N = 14 to 16 with the ring scaled by 0.95 or 0.806 after CODE2 was stored, and by 0.97
at ff, raised lock and stored CODE2 while the loop slipped (at tt and 0.95, lock rose three times, with 2 slips
and 203 feedback edges more than 500 ps from their reference edges while it was high). At ss and 0.806 the
driver accepted a false lock before fail rose at band 0. A loop that falls a cycle behind keeps its feedback edge
near the wrong reference edge, because the tri-state PFD holds nearly a whole period of error with its pump on
for most of each cycle. The sampler then decides both ways and the fine code stays still. The slip tally read the
rising-edge count, which is uncertain by one edge at a locked feedback edge, so it forgave one slip at its base,
asked only 32 cycles without a 2-edge slip in SETTLE, and took a new base at lock. The feedback count is now also
sampled in the middle of the reference period, where it is exact, and compared from each release of the
dividers with no tolerance. A feedback edge more than half a period from its reference edge ends lock, steers
the band and restarts the loop, and every slip begins with such an edge.

**The logic bench's PFD took the release edge as its first.** With the exact tally, no cold start in the logic
bench locked: every closing strayed and restarted. pfd_en rose on the release edge with no delay, so the model
PFD set UP on that same edge, paired it with the first feedback edge a period later, and pumped up for most of
each cycle. The earlier tally had forgiven that one cycle. The model PFD is now enabled 20 ps after pfd_en rises,
as the controller's clock-to-output delay enables the transistor PFD.

**The search-sign fault took the logic bench past its model-time limit.** The moved-ring relock waited for its
CTRL write without a bound, and under the fault the driver had already stopped on an error, so the bench ran to
its 1 ms stop and crashed instead of counting failures. Both waits are bounded by a cycle count, and the stop is
at 2 ms.

**The feedback counter stayed unknown in Icarus.** With rst_n low from time zero, the asynchronous reset of the
counter in the fb domain never saw an edge, and fb does not toggle in reset. The counter is cleared by restart,
which is high through reset and every divider hold.

**The pump code was not mapped at a cold start.** The map was applied only when the band changed, so a start from
band 128 kept the reset code. The map is applied at every start.

**A reachable target at band 255 raised the failure flag.** The ring runs while the dividers are held, so the
first feedback edge comes N−1 to N ring periods after the release, and a 32-cycle count reads 32 for a ring up to
1/(32N) slow. The band step is smallest at band 255, so most targets that only band 255 reaches fell inside that
error. An end band now fails only on a count certainly on the wrong side (30 or less at band 0, 33 or more at
band 255), and the saturation check or the timeout catches a target truly out of reach. The first logic bench
had missed it because its divider put the first edge exactly N periods after the release.

**The saturation check fired during pull-in at band 255.** After the loop closes from fine 63, the early first
edge gives early decisions for about 15 cycles at pump code 11 and 40 to 60 at pump code 4, and each counted as
an outward push against a limit of 16. The check needs 128 outward decisions, so an unreachable end-band target
fails about 128 cycles after the loop closes, still far inside the 2048-cycle timeout.

**The logic bench hung under the planted search fault.** It waited without limit for a bus write that the driver
had refused. Every wait is bounded by a cycle count, and 1 ms of model time stops the bench with an error.

**d_cosim could not load the controller model.** vlnggen names its outputs after a `.v` source and links only
Verilator's own objects, so the library lacked the driver's functions. The Makefile links it again with the
driver objects and loads it once to prove that no symbol is missing.

**A restart edge reached the logic 107 ps late.** The input bridge sees an edge only at the next time point. The
cold-start deck of the model holds a 20 ps maximum step, and every deck releases reset between reference edges,
since a release on an edge made the driver's first cycle ambiguous.

**d_cosim passes no arguments to a Verilator model.** The driver's scenario and the preset codes of the whole
transistor loop enter as bits of the input vector, tied by the deck.

**The settling gear waited for turns that an overdamped pull-in never makes.** ACQUIRE moved to the settling gear
only after two turns of the accumulator's integer part. With a strong proportional path the accumulator then
dithered by one step within a single code. In the ff model loop with a pump whose current slopes with vp (tables
made up for the check), N = 12 pulled in from fine 35 to 31 without overshoot and sat at fine 31 and 32 with the
phase error alternating ±4 ps, so lock never rose and the timeout would have failed the calibration. ACQUIRE now
also moves to the settling gear once the integer part has held for 8 × 2^F decisions (32 at F = 2), and the
count restarts on any change, band step or rail cycle. The lock conditions are unchanged.

**Reading CODEn before a relock moved the relock's write.** The driver's read of CODE2 put the relock write of
the model's relock scenario two cycles later, and relock_us rose from 0.248 to 0.340 µs, since one 20-cycle
window at 0.336 µs read 10.15 ps instead of 8.80 ps. The tracking gear gave the same rise at F = 8. The scenario
counts the read inside its 32 cycles in lock, so the write lands on its former cycle and relock_us is 0.248 µs
again.

**The logic bench stopped on the model tables of the sampler's new replica.** With the aperture replica on the
sampler's data input, the PFD's measured offset at tt is −0.04 ps, and the bench's PFD delayed its reference
input by that offset. Verilator stopped at once ("process that should've been resumed at an earlier simulation
time"), since a delay can't be negative. A negative offset now delays the feedback input instead, as in the
model loop.

## Model loop

**The time step collapsed at band steps.** XSPICE `pwl` models limit their input's change to 30% of a segment
a Newton iteration, so a search step of 16 to 128 band codes could not converge. The ring's tables are `table2d`
models, which have no such limit, as are the pump currents.

**A decode and look-up in B-sources cost about 100 µs a time step.** The decode is in Verilog-A and the look-up in
the table model, which brings the ring to about 40 µs a step.

**The PFD fired a whole-cycle up pulse at each restart release.** With a 1 ps controller delay, pfd_en reached the
PFD ahead of the reference edge that releases restart, vp ran to the rail, and the loop slipped a cycle (cold
start 2.1 µs, relock 0.32 µs). The controller's outputs in the model have a 50 ps delay, the clock-to-Q time of
the kit's DFFHQNx1 at tt from its Liberty file, which brings cold start to 1.64 µs and relock to 0.24 µs.

**The model bench stopped at ff when its ring tables moved to a 4 ps step.** At ff the 3.0 GHz target of N = 12
lies at the boundary of bands 224 and 225 (2.9998 and 2.9913 GHz at fine 32). The search on the rough fine
shape ended at band 225, where Kv was measured, and the search on the measured fine table at band 224, which
had none, so the bench stopped. It now measures Kv at any band where the measured fine table moves a search's
end (at ff: bandwidth 15.4 to 15.7 MHz, peaking 0.57 dB, cold start 1.62 µs, relock 0.236 µs in a
`signoff sim` run of the model bench).

**The model bench read Kv up to 8% high.** The mean of vp over each ring setting's window left out the span
between the window's ends and the nearest time points (up to two 4 ps steps) but divided by the whole window, so
vp read up to 5 mV low (band 35 at tt: 1,198 against 1,121 MHz/V). vp is now averaged over exactly the span of
the crossings, with both ends interpolated, in the model bench's tables and in the ring fit of the settling run
and the detector bench. This lowered bw_max by 5 to 6% at tt and ss.

**The ring tables read the ring 0.22% fast against the whole loop.** The tables and the ring fits of the settling
run and the detector bench held vp through 300 Ω with 150 fF at its divider value, and the whole loop at tt locked
4 to 5 fine codes below their lock code at band 48. A comparison at the same codes against the whole loop's code
deck gave +2,190 and +2,210 ppm for vp held through 300 Ω, +310 and +370 ppm for the 4 ps step against the loop's
2 and 6 ps, −250 and −315 ppm for lines through 300 Ω against the decoder's, and under 30 ppm for the dividers. vp's
mean differed by only 1.4 mV (0.3486 against 0.3500 V). The varactors couple the ring's harmonics into vp, which
carries ±40 mV of ripple on the filter and ±18 mV through 300 Ω. The ring decks now keep vp on the loop's filter and
move it only by a current into the filter, which brings the lock code at tt to 35.7 against the whole loop's 34.9.

**vp switched from a 300 Ω source to the filter jumped and drifted.** Holding vp through a switch during each
wait and opening it before the window read the ring 0.1 to 0.9% off. vp is moved only by a current into the
filter, on continuous ramps.

**An idle pump in the ring deck doubled its runs.** The coarse run took 95 CPU-seconds against 45 without it. The
pump is left out, since every reading is moved from the filter's rest level to the divider value anyway.

**The ramp could not reach 0 V.** The filter can't pull vp's mean much below 5 mV, because the ripple then
forward-biases the varactors' junctions, and the point at 0 V had no samples. Each ramp ends with a 1 ns hold,
and a point may lie up to 15 mV beyond its samples.

**The ramp reader stopped on too few samples.** While the ramps were tuned, the bench stopped five times. The
direction of each sample is taken from vp's rate of change rather than from its leg, the lag factor is fitted over
the whole ramp, and each hold lasts at least two periods.

**The detector bench's ring fit stopped at ff with vp on the filter.** Its first fine run stopped with a time
step too small at vp, 7.7 ns in, while the ring held a fine code with no current into the filter. Gear
integration, a 3 ps step and a 1 GΩ shunt on every node each ran it. The ring deck carries the shunt, whose
current moves vp by about 2 µV. At tt the detector bench gave the same figures with and without it (−41.11 dBc
and 1.487 ps).

**Every window after lock read 4 ps, whatever the loop.** The reference reached its bridge on a 20 ps ramp with
no time point on its crossing, and the bridge acts at the first time point past its threshold. ref_clk therefore
came 1 to 11 ps late, at random with the ring's time points, and the bang-bang loop followed that scatter. Each
reference edge is now two 10 ps ramps in series with a corner 1 mV past the threshold on the crossing, and a run
fails when its ref_clk edges spread by 0.5 ps or more modulo the period. In a `signoff sim` run of the model bench
at tt the edges agreed within 26 fs, and the worst window read 1.54 ps in the cold starts and 0.58 ps in the
relock, against 4.0 and 4.05 ps before, with the cold start (1.63 µs) and the relock (0.240 µs) as before.

**The phase-step comparison's pump run stopped on its first try.** Its run folder had no start-up file, so the
kit's OSDI model was not loaded and ngspice found no model for the pump's devices. The pump's tables now write
the folder's start-up file before the run, as every other run of the inputs does.

## Fine decoder and buffers

**Lines were not written.** The first write pulse lasted about 50 ps, too short for four series PMOS devices
to overcome the keeper. The pulse's delay chain uses l=120n devices, which give about 150 ps.

**Time step too small in the middle of an edge.** ngspice let the step grow to about 20 ps inside an edge on
this kit, and Newton did not recover. The decoder bench's sources put breakpoints every 20 ps near each edge and
keep the step under 10 ps there.

**Trapezoidal integration rang on the kit cells' parasitic networks.** The decoder bench integrates with gear
(maxord=2), and says so in its deck.

**No operating point at −40 °C with any latch.** The decoder's latches fail, and so does the kit's DFFHQNx1 on its
own. A 10 GΩ shunt on every node (`rshunt=1e10`) gives a solution; 1e12 does not.

**The reference clock's rising edge took 19.5 ps at the slow corner.** Two rvt inverters were too close to the
20 ps budget. The driver is the kit's lvt INVx3, which gives 16.5 ps.

**The decoder latched the fine code as the logic changed it.** The logic updates the code on the rising reference
edge, and the decoder wrote its lines just after the same edge. The decoder inverts its clock, so its lines are
written after the falling edge, half a reference period after the code has settled.

## Dividers

**The operating point diverged.** Holding the chain in restart leaves stack nodes between two off devices, and the
DC solution fails on this kit. div2 has a keeper on its internal node s, and every divider deck starts with
`uic` and `.ic` on the ring nodes and vp.

**Time step too small with the chain running.** It appeared with steps above about 4 ps, and above 2 ps at ff.
The divider bench holds the step under 2 ps and under a hundredth of the fastest ring period.

**False restart errors in the bench.** The chain can take a ring edge up to about 10 ps before restart's 50%
point, and the bench looked only after it. The release window is two-sided.

**Spurious feedback edges at the slowest code.** A 0.3 ns restart pulse was shorter than one ring period, and div2
needs up to a period to reach its held state. restart is held for two ring periods more.

**The divider bench stopped with a time step too small at node vp.** The failing step size was erratic (from
10 ps down to 2.3 ps) between corners and runs. The bench sets its step from the ring period and reruns once at
half the step when the log shows the message.

**The divider's fast run at ff stopped 2.2 ns in at vp at every step from 2.2 to 2.5 ps.** It stopped as well
with vp held through 1 Ω, with abstol 1e-12, xmu 0.45 or trtol 1. chgtol 1e-16 only moved the stop to 12.6 ns,
reltol 1e-4 ran through but cost more than a rerun, and gear ran through alone but stopped inside the bench. The
cause was not found; the varactors on vp swing above the supply at ff. The bench now reruns at two thirds of its
step before it tries half, and the runs at ff go through at 1.56 and 1.75 ps.

## Whole loop

**The first whole-loop run did not finish within 30 minutes.** Every MOS device of the loop (about 770) is
evaluated at every Newton iteration, at about 6 µs each, and a 2 ps maximum step over 48 reference cycles gave
some 100,000 time points. The loop runs 40 reference cycles after the start with a 3 ps maximum step. A 5 ps
step failed with a time step too small at the first write of the fine lines.

**The loop's operating point stopped solving after the PFD and decoder were revised.** Gmin stepping failed on
the held dividers, the latches and the fine cells' channel nodes. A 10 GΩ shunt on every node
(`rshunt=1e10`) lets gmin stepping reach a solution.

**The settling run at ss had not settled after 48 cycles (11.6 ps against 10 ps).** With pump code 4 the
proportional path is weak at ss, so the integral path at F = 2 carried the fine code 2.6 codes past lock before
the phase error turned, and the return at F = 4 takes a sixteenth of an LSB a decision. The run was made with
the first pump map, which gave ss its lowest code. The present map gives code 5 there, and the run gave 9.3 ps.

**With vp read over whole windows, the settling run at ss read 10.74 ps.** The mended ring fit gives a varactor
gain of 28.72 against 30.16 %/V and vp0 of 0.3325 against 0.3310 V, and the last 20 of 48 cycles again held the
return from the integral path's overshoot (a +13 ps peak at cycle 33). The run now lasts 72 cycles, by which the
error has settled about the sampler's offset, and gives 9.86 ps at ss.

**The settling run took 41 CPU-minutes a corner.** The model ring's nodes drove the three transistor varactors,
so every step of the run was held to 4 ps by 4 GHz edges, about 310 time points a nanosecond at 9 ms each. The
varactors are now their fitted capacitance on vp, the model ring ends a step just past each crossing of n3
(two or three points a ring cycle, which also cut the model bench's loop runs from about 350 to 70 CPU-seconds
at tt), and a step limit holds 4 ps only around the reference edges. The run at tt takes about 20 CPU-minutes,
its fits included.

**A source with a corner every 4 ps made the settling run step at 0.64 ps.** ngspice shortens the step after
every breakpoint, so the windows of short steps are set by a Verilog-A step limit (`benches/step_limit.va`)
that reads a source with one corner at each end of a window.

**The settling run stopped with a time step too small between the reference edges.** At ss, 0.6 to 0.9 ns after
a rising reference edge, steps of 16 ps and more met a singular matrix at internal and thermal nodes of the
PFD's flip-flops, while nothing in the loop switched. A 20 ps and a 40 ps bound, a 1 GΩ shunt in place of
10 GΩ and the sparse solver in place of KLU stopped at the same place. Steps of at most 10 ps between the
windows carry the run through. At ff a 4 ps window step stopped the probe with a singular matrix at a thermal
node of the PFD's down flip-flop as fb fell, 2 ns after the loop closed, and with gear integration as well. The
windows step at most 2 ps at ff.

**A whole loop resumed after a pause stopped with a time step too small.** To place the start in the main run,
the run paused 3.4 ns after the closing reference edge (`stop when`), predicted the first feedback edge from the
fall of fb, eight ring periods and the dividers' skew measured in the ring code run, moved the later reference
edges with `alter` and resumed. The first compared edge landed 69.2 to 72.5 ps late in every run (70 ps
planned), but after the resume the runs stopped with a time step too small about 27 ps after a rising reference
edge, once in 10 to 40 cycles: the whole loop at 72.8, 64.8 and 80.8 ns, with 4 ps steps everywhere too, and
the settling run at tt at 48.9 and 205.7 ns. An explicit minbreak and reference edges from a smooth B-source did
not help, and the cause was not found. The start is still placed by a probe of the first cycles. On the way, a
pause printed as an error (ngspice reports the pause, or an earlier error it recovered from), so the output up
to a pause needs its own log; the first placement landed 45 ps late, because the detector compares ref_clk,
which the reference buffer delays by about 26 ps; and a B-source that read a node at the operating point stopped
the operating point converging until it was held at zero up to the pause.

**Reference edges with no breakpoints stopped the closed-loop runs with a time step too small.** Two more ways
of placing the start in the main run failed in the same way. Edges from a B-source whose phase read two
integrators, which held the closing edge's arrival at ref_clk and fb's first fall, stopped the settling run at
tt at 60.9 ns (the sixth placed edge) and the whole loop at tt at 100.8 ns, each with a step of 1.25e-23 or
5e-24 s, about one unit in the last place of the time. A PWL altered at a pause to carry the placed edges
failed with `alter: too many args`, and that run, left with no later reference edge, stopped at 40.96 ns as fb
rose. ngspice sets a source's next corner as a breakpoint only when the run reaches the corner that the source
set before, so the PWL and pulse sources that the earlier attempt altered at its pause, which had no corner
left after it, set none, and a B-source sets none at all. Every run whose reference edges were breakpoints ran
through. The start is now placed at a pause 2.5 ns after the closing edge: the placed edges come from a pulse
source in series with the regular edges, flat from an anchor corner 3.2 ns after the closing edge, so that the
pulse's own corners are breakpoints from the anchor on, and the placement is read with `meas` at the pause. The
settling run at tt then ran its 72 cycles and landed its start at 68.1 ps, 70 ps planned.

**With fb at ref_clk, the closed-loop runs stopped with a time step too small again.** Once the aperture replica
moved into the sampler, the settling run at tt stopped at 69.0 ns, 73 ps after a placed reference edge, where
the PFD resets, with a step of 1.25e-23 s, and the settling run at ff at 229.6 ns, 670 ps after an edge, in the
20 ps steps between the windows while the sampler's latch still regenerated. The whole loop at tt stopped at
56.9 ns. At tt a separate wire source for each PFD input, its own bridge delays for fb and early, the gear
marker's bridge removed, 8 ps between the windows and longer bridge ramps left the stop at 69.0 ns, and other
bridge and controller delays only moved it (to 65.0, 77.0 and 81.0 ns). A 2 ps step in the windows ran through.
The windows now step at most 2 ps at tt as at ff, a step limit holds the windows' step while both of the
sampler's latch nodes lie away from the rails, as in the detector bench, and ff steps at most 10 ps between the
windows, as tt and ss do. The latch limit alone left the ff run stopping at 265.7 ns; with 10 ps between the
windows it ran to 493 ns. The whole loop at tt then took 1986 CPU-seconds, about 40% more a cycle.

**The whole loop stopped with 8 ps steps between the reference windows.** With 4 ps steps in the windows and 6 ps
between them, the CPU a nanosecond fell from 9.7 to about 8.1 s, but 8 ps between the windows stopped the loop
about 1 ns after the dividers were released, and 10 ps stopped the ring code run alone. The longer steps also
slow the ring by 0.05 to 0.07%, about one fine code, so the lock code must be read at the same steps.

**The whole loop had been met at a pump code that the controller never applies.** It ran at pump code 7, one
above the code 6 that the controller's map gives band 48, and its cap of 64 cycles left four cycles beyond its
settling at cycle 60. At the controller's code the proportional gain is about 17% lower, the pull-in slower: the
controller reached F = 4 at cycle 42 and the loop settled at cycle 70, so the old cap would have printed inf on
a loop that locks. The preset pump code is now the controller's map of the band, the cap is 96 cycles, and in
the clean-clone run of 1210330 the loop settled at cycle 70 to 1.62 ps (1.52 ps at cycle 60 with code 7 in the
run of 45213d5).

## Detector bench and jitter estimate

**The detector bench stopped with a time step too small.** At tt two of three seeds stopped at ref_in just after
a rising reference edge with 4 ps steps in the windows, and at ss every run stopped with a rising window that
ended 450 ps after the edge and 20 ps steps beyond it, while the sampler, deciding within a picosecond of its
zero, still regenerated. The windows step at most 2 ps at tt and ff and 4 ps at ss, the rising window runs 80 ps
before to 250 ps after the edge, and steps beyond the windows are at most 10 ps (40 ps stopped some runs at ss).

**The detector bench stopped at tt while the sampler's latch decided.** With the ring's fit read over whole
windows, seed 3 at tt stopped with a time step too small at ref_in 18.9 ns in, while both latch nodes sat between
the rails (0.56 and 0.33 V) for 800 ps after the edge and the run took 10 ps steps. 20 ps steps, gear and itl4=100
stopped too, and 5 ps steps ran. A step limit of 4 ps now holds while both latch nodes lie more than a tenth of the
supply from either rail. Steps of 20 ps straight after the rising window stopped every seed at ss, so steps are
at most 10 ps from the end of the rising window to 1 ns after the edge. A rising window that ends 150 ps after the
edge stopped every seed at tt, so it ends at 250 ps, and 40 ps steps between the windows moved the spur by 0.5 dB
on seeds with a small ripple, so those steps stay at 20 ps.

**A frozen point of the ring would not solve with the divider in the deck.** The divide-by-2's dynamic latches
have no DC state with the clock held mid-rail, so one `.noise` point of the jitter estimate found no operating
point. The frozen deck leaves the divider out, since its gate adds no noise current to a held node.

**The ten-cycle transistor run stopped at the reference's edges.** Started from the loop's own lock code, the
whole deck stopped with a time step too small at a corner of the reference's ramp at tt (4 ps) and ff (2 ps), and
at ss with 4 ps. At ff a plain PWL reference stopped at the same place, and a 1 ps step or gear integration
passed it. The ten-cycle run in the loop bench now steps as the whole loop does, at most 2 ps in a window around
each reference edge and while the sampler's latch regenerates, and runs through at ss and ff.

**A detector seed at ss stopped with the replica moved into the sampler.** Seed 4 stopped with a time step too
small at ref_in 261 ps after the reference edge at 10 ns, where the PFD's reset ends just as the rising window
ended at 250 ps and the step grew from 4 to 10 ps. A wire of 50 or 200 Ω did not move it, and a 2-fin pull-down
on the mask node moved it to 6.26 ns. The rising window now ends 300 ps after each edge; seeds 1, 2, 3, 5 and 6
gave the same figures with either window.

**The jitter estimate found no operating point at ff.** At −40 °C the frozen ring's `.noise` points left internal
nodes of the fine capacitors floating, the matrix was singular, and gmin and source stepping both failed after
about 50 CPU-seconds a point. The deck sets rshunt to 1 GΩ, which solves a point in 0.5 s with the same spectra as
a 1 TΩ shunt. Its noise lies about seven decades below a node's, and the estimate at tt is unchanged by it (σ
0.3677 ps and −98.91 dBc/Hz at 1 MHz).

**The pump fault's model bench stopped at ff in the jitter estimate.** In the clean-clone run of d62fd4c the
faulted model bench at ff stopped with a time step too small at vp_kicked, 12.59 ns into the impulse-sensitivity
transient, so bandwidth_high gave no value at ff and signoff counted the fault as not caught (SIGNOFF FAIL).
The bench without the fault ran at every corner. The log shows a singular matrix at the varactor's internal
drain node before the stop. On a copy of that deck a 1 GΩ shunt on every node and Gear integration both
stopped the same way; a step of at most 2 ps ran. The deck now steps at most 2 ps, as it did before the step
was raised to 4 ps to halve its CPU time.

## Planted faults

**The first circuit fault stopped the model bench instead of moving a row.** With the pump's code lines wired
in reverse bit order, the current no longer rises with the code, and the model bench's pump measurement
refuses such a table, so the bench ended with an error rather than a bandwidth out of its limits. The circuit
fault is now a reference diode of two units in place of four, which nearly doubles every code's current and
takes the model's bandwidth over the 21 MHz of bandwidth_high. The model bench run on a patched copy
(`signoff sim signoff/slotune.toml model --corner CORNER`), with vp read over the whole window of each ring
setting, gives 23.4 MHz at tt, 20.2 MHz at ss and 31.1 MHz at ff, so the row fails at tt and ff, and the fault
runs in continuous integration. Before that reading was mended, the same copy gave 25.6, 21.6 and 31.4 MHz.

**The first PFD fault stopped the PFD bench.** With both stages of the mask delay drawn long and narrow, the
overlap grew so far that the bench's search for the offset of equal charge found none, and it ended with an
error, which a fault may not do. The PFD fault slows the first stage alone. Run through the PFD bench on a
patched copy, it gives an overlap of 40.1 ps at tt and 56.7 ps at ss, over the 30 ps of pfd_overlap, and
29.9 ps at ff, just inside it.

## Continuous integration time

**Continuous integration took 118 of its 120 minutes.** A clean-clone run of `.ci/run` at commit 014522a took
7086 s on the 8-core machine, 44,800 CPU-seconds of benches and about 5,300 of faults. The fine bench was half of
it: 8 seeds at 3 corners, about 16 CPU-minutes a seed at its 2 ps step, with vp on the filter and the decoder in
every run. signoff started its runs in the order of the rows, so the single-threaded whole loop started after the
osc, fine and divider runs and ran at half a core among 16 or more threads, and every thread's CPU time grew with
the load. Three attempts before that run cut the osc bench's step (it stopped at 4 ps), the settling run's and
the model loop's steps, and the model bench's wall-clock, and the fine bench's step study kept its 2 ps step.

The repair puts the closed-loop rows first, runs every other simulation at nice 10, drives vp and the fine
seeds' lines through 300 Ω so that a code lasts 1.2 ns, measures the model bench's tables on its own ring deck
at 4 ps, and steps finely only around the edges in the sampler and detector benches. A clean-clone run of
commit 1e871c0 took 2453 s, with 16,296 CPU-seconds of bench runs and faults. With the closed-loop runs' start
placed in their own runs and the whole loop stepping 6 ps between its windows, a clean-clone run of 17bc246
took 2328 s, with 15,136 CPU-seconds.

**Continuous integration did not finish within its 120 minutes on a slower host.** A clean-clone run of
aa84bf4 took 7055 s on an 8-core host on which each bench run took 1.9 to 2.4 times the CPU of the run of
55bcbf4, and the continuous-integration run that followed on the same host did not finish within 120 minutes.
signoff ran eight bench runs at a time in the order of the rows, so the flow started 4145 s in and ended the
bench phase at 5066 s; and signoff gives each fault a quarter of `-j`, so the pump fault's model-bench rerun at
ff started only when the one at tt had ended, 886 s into the fault phase, which took 1890 s. A first repair
(a3cd714) started every run at once (`-j 64`), with every simulation but the closed loop at nice 19. In its
clean-clone run the whole loop started 90 s in and settled after 70 cycles, 4500 s in, but the fine bench's four
workers a corner had by then ended three of its nine runs a corner, and the model bench's runs, which follow one
another, were stretched among some 40 threads; that run was stopped there. The repair (a0537b6) runs the fine
bench's nine runs of a corner side by side at nice 19, every other simulation but the closed loop at nice 10, and
reads the closed-loop runs every 5 cycles in place of 10. Its clean-clone run on the same host took 6839 s, with
the bench phase 5550 s and the fault phase 1199 s, and 50,310 CPU-seconds: the whole loop settled after 65
cycles and ended 4160 s in, the fine bench's 27 runs ended together at about 5550 s, and the pump fault's three
reruns ran side by side. That is under the 120-minute limit by 6% and still past the 80-minute and
23,000 CPU-second budget, which stays open.

## Pump map

**The loop bandwidth at ff was 23.5 MHz, over the 21 MHz of bandwidth_high.** The pump map (offset 4, slope 2)
had been chosen from the tt tables alone. At ff the searches end on bands 114 to 225, which the map gave codes
11 to 15, while the ring's gain there needs less current, not more. The map was chosen again over the tables of
all three corners (offset 5, slope 1), which gives 10.1 to 15.4 MHz and at most 1.2 dB of peaking at every
corner and ratio in the loop model.

## Ten-cycle run

**The code run found no operating point at ff's band.** Read on band 141 at ff, the ring with the two fine codes
and held dividers stopped before its first step, with a singular matrix at an internal node of a fine cell and
gmin and source stepping both failed. The code deck now has the loop deck's 10 GΩ shunt on every node
(`rshunt=1e10`), with which the operating point solves.

**The code run stopped at ff with 6 ps between the reference windows.** With the shunt, the run stopped with a
time step too small 15 ps after the dividers' release (20.015 ns, a step of 7.5e-24 s). It runs with 4 ps
between the windows, and the ten-cycle run at ff steps the same, so that the lock code carries the loop's own
numerical period error.

**The model step stopped at ss for want of the kit inverters.** The loop bench's first run with the model loop on
the phase step measured the pump and the PFD's offset and then stopped at the sampler's offset, because that run
drives the sampler from kit inverters (INVx1 and INVx2) that the loop bench's netlist did not hold. They are in
the loop bench's cell list now, as in the model bench's.

## Margin and crossing runs

**The osc bench stopped at ff with 0.665 V and 125 °C.** Its coarse pass sized each band's window from the ff
corner's rough periods and start-up time, but the ring at that crossing runs near its typical speed (the fine
bench found band 50 nearest 4 GHz there, against band 48 at tt), so the window of the top bands held a single
edge. A run whose supply, temperature or passives are not its corner's own now takes the slow corner's start-up
time and rough periods, in every bench that reads them (osc, fine, model and the ring fits).

**The detector bench stopped at ss with −40 °C.** One seed of eight stopped with a time step too small at ref_in,
at 10.04 ns, with the slow corner's 4 ps window steps. At that crossing the ring runs nearly as fast as at tt (6.62
GHz at band 0, against 6.77 GHz), where the windows step 2 ps. A crossing run now takes the finest window step of
the three corners.

**With every wire load doubled, the whole loop's code run at tt missed its lock code.** The ring on band 48 ran
slower, so the code for 4.0 GHz fell below fine 31, the lower of the two codes read around the typical estimate of
39. The loop bench now reads the two codes again around the code on their line when the target lies outside them.

**With every wire load doubled, the model bench at tt stopped at its recheck.** With band 48's measured fine
table, the search for N = 16 ended on band 47, not on the band measured. The bench now measures the moved band's
fine table and filter in its place and checks again, once.

**The detector bench stopped at ff with 0.665 V and 125 °C.** With the slow corner's wait in its ring fit, one seed
of eight stopped with a time step too small at ref_in at 35.14 ns, with 2 ps window steps. A seed that stops so is
now run again with reltol at 1e-4, as the decoder bench does. Run so, the seed took 25 s and read −63.2 dBc and
1.14 ps.

## Controller flow

**The restart path through the Gray counter's clear went untimed.** OpenSTA leaves the preset and clear arcs of
its flip-flops out by default, so the path from the sequencer's restart register through the Gray registers'
asynchronous clear to the sampling registers had no check, and a late clear could have been sampled half-done.
The constraints now enable those arcs, and the flow bench fails unless that path is timed from ref_clk to
ref_clk at both corners (3.65 ns of slack at the slow corner and 3.83 ns at the fast one in `make flow`).

**Detailed routing of the controller took most of the flow's CPU.** After the loss-of-lock and CODEn repairs, the
controller routed at 55% core utilisation with no cell padding ended its last three violations in a stubborn-tile
iteration of 277 CPU-seconds, and the whole flow took 892 CPU-seconds, over the 650 that the flow and the logic
bench are given together. Of three floorplans tried side by side on that commit, 45% utilisation with one site of
padding either side of each cell in placement routed cleanly with the least CPU (573 CPU-seconds for the whole
flow, against 607 for 55% with padding and 664 for 45% at a placement density of 0.5), and it is the flow's
floorplan now.
