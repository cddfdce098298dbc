Design review
=============

The plan was reviewed before design by reviewers who had no part in it and read only the requirements and the
plan. Each finding below was worked through with numbers, and the plan carries its fix. No limit was eased. The
last column names the run that covers the finding, or the row of ``signoff/pending`` that holds it while that
part is not built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With ideal band capacitors at cscale 0.8 and a 30% fixed share, the slowest band at ff runs at 3.35 GHz,
       so every N = 12 cold start at ff would fail.
     - serious
     - Bands span 1.75 to 6.7 GHz at typical, fixed share under 26% with the varactors counted, 8-bit band code.
     - ``osc`` bench, row range_low at every corner; the crossing run at ff with 0.665 V and 125 °C
       (``make crossings``, case fast_hot on 87502c0)
   * - 2
     - At ss the ideal band step grows 1.2 times while the MOS fine span shrinks 0.8 times, and wire load on
       the switch nodes makes binary carries 8 to 16% larger, leaving 10 to 20% overlap.
     - serious
     - Band step at most 0.35 of the fine span at typical, fine LSB 300 to 350 ppm.
     - ``osc`` bench, row band_overlap at every corner; the doubled-wire-load run (``make margins`` on
       d89a835)
   * - 3
     - Three varactors load the filter resistor and a rail-to-rail node limits the varactor slope, which bounds
       the crossover at 4.2 MHz with the first cut's values.
     - serious
     - Design for a 10 MHz crossover with Icp near 200 uA, R near 6 kOhm, R*Cp near 1.5 ns, varactors a fifth
       of the node, pump code following the band.
     - rows bandwidth_low, bandwidth_high and peaking (``model`` bench, in ``signoff/pending``)
   * - 4
     - With the proportional path closed during band search, the pump holds the ring within 12%, so many
       bands count alike and the search stops about 11 bands off.
     - serious
     - The PFD is held in reset and the pump off during each trial (``pfd_en`` low).
     - ``pfd`` bench checks the charge with enable low; row cold_start and the logic bench case
       (``model`` and ``logic`` benches, in ``signoff/pending``)
   * - 5
     - A 32-cycle count from a random feedback phase leaves up to 3.1% plus a band of error.
     - serious
     - Both dividers restart on a reference edge for each trial, so the count is an exact sign; fixed binary
       point in the accumulator.
     - ``divider`` bench (first feedback edge after restart); row cold_start (in ``signoff/pending``)
   * - 6
     - A one-clock terminal-count pulse lasts 444 ps at N = 18, so the sampler reads a feedback edge 490 ps
       early as late.
     - serious
     - The feedback stays high for floor(M/2) input periods.
     - ``divider`` bench prints ``fb_high_ns`` at N = 18; project row fb_high
   * - 7
     - At ss and N = 18 the search ends at band 0 still slow, although fine code 0 reaches the target.
     - serious
     - An end band is counted again at its far fine code before the failure flag rises.
     - rows fail_flag and cold_start (``model`` bench, in ``signoff/pending``)
   * - 8
     - Tracking at F = 6 peaks 2.0 to 3.8 dB, because a noiseless sampler sees only the sigma-delta dither.
     - serious
     - Track at F = 8; the model takes the sampler's gain at the jitter it actually sees.
     - rows peaking and model_agreement (in ``signoff/pending``)
   * - 9
     - The pump's net charge at the gap between the sampler's and the PFD's zeros gives about -30 dBc of
       reference spur at ss with single-device mirrors and a 60 ps reset overlap.
     - serious
     - Gap budget 12 ps at ss on the worst seed, sources of 16 or more repeated unit devices, reset overlap under
       30 ps at ss, replica of the sampler's aperture delay on the PFD's reference input.
     - ``pfd`` bench prints ``overlap_ps`` at every corner; project row pfd_overlap at ss; row ref_spur
       (``detector`` bench, in ``signoff/pending``)
   * - 10
     - Three bands, 8 seeds and 64 codes of 4 ns each would take about 280 CPU-minutes a corner.
     - serious
     - CI runs the 4 GHz band only, 1.5 ns a code, 8 seeds on 8 workers; the three-band sweep is a make target.
     - rows fine_dnl and fine_monotonic (``fine`` bench, in ``signoff/pending``)
   * - 11
     - The whole transistor loop at F = 8 measures the preset rather than the loop, and its CPU time was
       estimated at 22 to 54 minutes.
     - moderate
     - Run at F = 2 from a fine code 4 LSB off lock with at least 50 ps of start error for 48 reference cycles;
       CPU time measured first and held by time step and run length.
     - ``loop`` bench, rows lock_typical and lock_typical_start; the bench prints ``cpu_s``

Second review
-------------

These cases were found by reading the plan. The sequencer that they concern is not built yet, so each holds as
a rule in the Sequencer page (sections Band search trial, End bands and Relock from stored codes) and as a row of
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Relock has no stated gear. After a 2 mV supply step between storing and recalling the N = 16 codes, the
       ring is 9 fine codes off, which the proportional path holds as about 45 ps. At F = 8 about 40 ps remain
       after 1 us.
     - serious
     - Every relock starts at F = 2 with band stepping enabled and moves to F = 8 when lock is flagged. The
       relock test moves the model's supply or ring frequency between storing and recalling the codes.
     - ``relock_drift`` in ``signoff/pending``
   * - 13
     - With the dividers restarted at the start of the wait, a ring up to 2.8% slow still counts 32 feedback
       edges and reads as fast, so the search ends 2.3 to 2.8% slow and cold start takes 2.9 to 3.3 us.
     - serious
     - Wait first, then restart the dividers on the reference edge that opens the 32-cycle count, with the
       first feedback edge one whole feedback period after restart (the dividers already do this).
     - ``divider`` bench checks the first edge after restart; ``search_restart`` in ``signoff/pending``
   * - 14
     - A target that only an end band reaches passes the recount, then the fine code sits in the stepping zone
       at the end band, steps off the end and raises the failure flag.
     - serious
     - At bands 0 and 255 outward stepping is disabled and the fine code uses its whole range. Failure is raised
       only when it saturates there with the error remaining, and saturated cycles do not count toward lock.
     - ``end_band`` in ``signoff/pending``

Review of the first loop
------------------------

The first loop (every analog block in transistors, the integrator in the loop, locked at tt) was read block by
block, with its lock transient, tuning curves and the logs of a continuous-integration run on a clean clone.
Three runs were made outside continuous integration on the landed netlists: the ``osc`` bench at ss with every
wire load doubled, the ``osc`` bench at ss and -40 C, and the ``divider`` bench at ss with rscale and cscale at
0.8. The first of them failed a row, and so did the continuous-integration run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - With every wire load doubled (0.3 fF) the ``osc`` bench at ss gives a band overlap of 21.3% (worst pair
       15 to 16, band step 0.79 of the fine span), under the 25% row; with 0.15 fF it is 26.5%. The band step
       is 0.46 of the fine span at tt, and the band unit can't shrink because range_low at ff and range_high at
       ss each keep only about 10% of margin.
     - serious
     - The fine capacitors are enlarged (fine LSB near 440 ppm at tt, span near 2.8%), so that the band step
       is at most 0.34 of the fine span at tt, with both range rows kept.
     - row band_overlap at every corner (``osc`` bench); the doubled-wire-load run (``make margins`` on
       d89a835)
   * - 16
     - lock_typical_start reads 57.3 ps against at least 50 ps, and the figure depends on where the ring's edge
       falls against the restart release, so a small change to the ring can fail a met row.
     - moderate
     - The release is placed from the measured ring period, so that the first feedback edge lands 60 to 80 ps
       from its reference edge, and the bench prints where it landed.
     - row lock_typical_start (``loop`` bench)
   * - 17
     - The whole loop settles at fine code 36 to 37, while the ring gives 4.0 GHz at fine 40.3 with vp at its
       divider value. About 1200 ppm is held by vp, which points to a net pump charge or a rectified vp ripple
       of a few fC a cycle in lock, the quantity that also sets the reference spur.
     - moderate
     - The detector bench measures vp's mean and the net pump charge per cycle in lock and explains the offset.
     - ``detector_bench`` in ``signoff/pending``; rows ref_spur and static_phase
   * - 18
     - Every bench composed its deck in Python strings, so no bench could be read or run as a deck.
     - minor
     - New benches are plain ngspice decks in ``benches/`` that a Python script includes the corner's header
       and netlist into and measures; a bench moves to that form when it is touched.
     - reading the benches
   * - 19
     - The whole loop's fine code dithers over five codes at F = 2, as wide as the +/-2-code lock window. Where
       f_c sits 30% low the swing grows to about six codes, no 64 cycles within +/-2 happen, and every cold
       start ends at the 2048-cycle timeout.
     - serious
     - F moves to 4 once the fine code has turned back twice, lock is counted at F = 4, and F moves to 8 at
       lock.
     - row cold_start at every corner (``model`` bench); the ``logic`` bench case at the lowest crossover
   * - 20
     - A continuous-integration run on a clean clone failed: the loop bench's own 40-minute wall-clock limit on
       ngspice was passed, and the divider bench passed its 10 minutes while it reran at half the step. Every
       bench starts at every corner at once, so the machine ran 20 or more threads on 8 cores.
     - serious
     - No wall-clock limit of the project's own on a simulation. Each bench's ``minutes`` is set at about twice
       its expected wall time in a full continuous-integration run. The model bench runs two workers a corner and the
       loop bench two (the settling and ten-cycle runs, and three at tt with the whole loop), so the threads at normal
       priority stay near the core count once the short osc runs end,
       and the fine bench's seeds run at low priority on the cores that the others leave. The whole loop steps at most 4 ps.
     - a clean-clone continuous-integration run, whose wall-clock ``.ci/run`` prints

The review of the first loop found sound the range and overlap at ss and -40 C (0.97 to 6.66 GHz, overlap
26.7%), the divider chain at ss with the passives at 0.8 (no count or restart error, fb high 1.78 ns), the PFD's
masked reset (overlap 23 ps at ss), the pump's make-before-break steering, the decoder's write after the falling
reference edge, and the loop's lock at tt from 57 ps (5.7 ps after 40 cycles, 3.5 mW).

Found sound
-----------

The ratio table and the budget sums, the meander decode (exactly one four-capacitor cell a code, with one c,
one w and one r line changing per column), ring start-up at the slowest band at ss from a preset node voltage,
relock with a synchronous divider restart, the pump's compliance at 0.665 V, fine DNL of about 0.3 LSB on the
worst of 8 seeds, and the kit's resettable flip-flop in the PFD.

Review of the logic, the model and the corners
----------------------------------------------

The controller, driver, model loop, Python loop model, jitter estimate, detector, fine and settling benches were
read with the cold-start, lock and phase-noise plots, and a clean-clone continuous-integration run was made. Two
runs outside continuous integration were made on a scratch copy: the model loop's relock between the range ends
at tt, and a fine sweep at several time steps and integration settings. A second reading of the repairs against
the specification found findings 32 to 35. Findings marked open are not repaired yet, and the rows that they
concern keep their present reading until they are.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The lock rows read the absolute value of the signed mean phase error over the last 20 cycles, so a loop
       still ringing about zero reads near 0 ps, and nothing checks that the loop is in lock.
     - serious
     - The figure is the mean magnitude of the phase error over the last 20 cycles, and a run goes on until two
       successive windows agree, bounded by a cycle count. The model's relock and cold start read the same way.
     - rows lock_typical and lock_settle (``loop`` bench: the whole loop and the settling runs, read every 10
       cycles in ngspice's pipe mode until settled) and relock_time (``model`` bench), in the clean-clone run of
       de919cf
   * - 22
     - The whole loop's lock code is read while the ring is still starting, so the preset is 1.6 LSB fast, not 4,
       and the fast preset and the late start cancel.
     - moderate
     - Read the codes after the start-up time, preset on the slow side with the late start, and print the
       start's frequency offset.
     - rows lock_typical and lock_typical_start (``loop`` bench: the codes read over a whole reference period
       8 ns after the ring's start, the preset 4 LSB slow with its offset in ppm printed, the start placed at a
       pause of the run itself), in the clean-clone run of de919cf
   * - 23
     - The fine bench measured each code on vp held by the 6 kOhm filter, so part of every code step's vp drift
       stayed in the next window.
     - serious
     - vp is driven through 300 Ohm from its divider value, and a nominal run is compared with a run of three
       times the dwell on the filter.
     - rows fine_dnl and fine_monotonic at every corner (``fine`` bench); the comparison in the fine sweep notes
   * - 24
     - Continuous integration took 118 of its 120 minutes, the fine bench was 48% of it, and the single-threaded
       whole loop started late and ran on half a core.
     - serious
     - The closed-loop rows come first in the locked limits, so the loop's runs start first, and every other
       simulation runs at low priority. The fine seeds drive the fine lines through 300 Ohm, the whole loop's
       start is placed in its main run, the model bench measures its tables at the accuracy the model needs,
       and the sampler bench steps finely only around its clock edges.
     - the clean-clone continuous-integration run of 17bc246 (2328 s, 15,136 CPU-seconds of bench runs and
       faults), whose CPU by bench and corner is in the README; the whole loop places its start at a pause of
       its own run and steps 6 ps between the reference windows (988 CPU-seconds against 1,443 with the probe)
   * - 25
     - The loop model takes the sampler's gain as 2/(LSB T), while a cycle-by-cycle run measured up to 2.5 times
       more, which gives 2.03 dB of peaking at N = 12 at tt.
     - serious
     - Report bandwidth and peaking over the sampler gain from 2/(LSB T) to sqrt(2/pi)/sigma, with fraction bits
       in the accumulator where peaking needs them.
     - rows peaking, bandwidth_low and bandwidth_high at every corner (``model`` bench: the worst over the four
       ratios and five gains from 2/(LSB T) to sqrt(2/pi)/sigma, sigma from the jitter estimate at each corner),
       the tracking gear F = 10 with 10 fraction bits (``loopmodel.choose_gear``, the logic bench's
       ``fraction_bits`` case) and the cycle-by-cycle check of ``python3 -m slotune.sampler_loop`` in the model
       guide, in the clean-clone run of 45213d5
   * - 26
     - The ring's estimated phase noise is a figure of merit of -166 dB, beyond the bound for an inverter ring,
       and the noise of n1 is applied to n2 and n3.
     - moderate
     - Check the estimate end to end with seeded noise currents in a transient, measure n2 and n3 on their own,
       and add the reference buffer, dividers and sampler devices.
     - open; rows jitter and jitter_stretch
   * - 27
     - The model's large-signal behaviour was never measured: Kv is used linearly to the rails, the pump is flat
       to 50 mV of either rail, and one band's fine table is scaled to every search end.
     - moderate
     - Table Kv and the pump current against vp from rail to rail, and the fine table at each ratio's search-end
       band.
     - rows cold_start and relock_time at every corner (``model`` bench: the ring's frequency and the pump's
       currents tabled over vp from rail to rail, a fine table at each search's end band, the ring read on the
       loop's filter), in the clean-clone run of 45213d5; row model_agreement is still open with the ten-cycle run
   * - 28
     - The cold start takes the first rise of lock, and the failure case accepts any failure, a watchdog
       time-out too.
     - moderate
     - Lock must stay high with the 20-cycle mean error magnitude under 10 ps to the end, fail must stay low,
       and the unreachable target must fail by the end-band count.
     - rows cold_start, relock_time and fail_flag at every corner (``model`` bench: every 20-cycle window after
       lock under 10 ps to the end of the run, and the failure only with the loop never closed, at band 0 fine 0
       or band 255 fine 63, before the timeout; ``tests/test_model_loop.py``), in the clean-clone run of 45213d5
   * - 29
     - The loop locks fb one sampler aperture (5 to 10 ps) behind ref_clk, because the aperture replica sits on
       the PFD's reference input.
     - serious
     - Move the replica to the sampler's data input and keep the PFD's inputs alike, for a static phase error
       under 3 ps on the worst seed.
     - row static_phase and the lock rows (``detector``, ``sampler``, ``pfd`` and ``loop`` benches), in the
       clean-clone run of de919cf; the closed-loop runs step 2 ps in their windows since fb sits at ref_clk
   * - 30
     - The controller fails at mode changes: a relock to a ratio with no stored codes, a store beside a bus
       write, a sticky bus error, an unclamped gain field and a dithering fine code in IDLE and FAILED.
     - moderate
     - Gate the relock on the stored codes' valid bit, give a store priority only over the same CODEn, clear
       the bus error on a command, clamp the field, and hold the sigma-delta with the integrator.
     - row logic_bench (``logic`` bench cases ``relock_refused``, ``store_with_write``, ``bus_error_cleared``,
       ``gain_limits``, ``held_fine``, ``fraction_bits``, ``relock_all`` and ``relearn``, each but the last two
       failing on the controller before the repair), in the clean-clone run of 45213d5
   * - 31
     - Pending reasons described work that is not in the project, and the CI time's best figure predated the
       detector bench and the faults.
     - moderate
     - A pending reason says only what the project holds and what its latest run shows.
     - ``signoff/pending``, which continuous integration prints
   * - 32
     - Requiring the lock flag in the transistor runs would need about 142 cycles of the whole loop, and a run
       stopped when two windows agree would end before the flag.
     - serious
     - A transistor run is settled once the controller tracks at F = 4 or finer, the fine code stays within two
       codes and the last two windows agree within 2 ps; the flag is shown in the model's runs.
     - rows lock_typical and lock_settle (the driver shows the settling or tracking gear on its marker) and
       cold_start and relock_time (the model's lock flag must rise and stay high, with fail low), in the
       clean-clone run of de919cf
   * - 33
     - The CI budget did not add up, several of its lines had no measurement behind them, and two plans set
       different limits.
     - serious
     - One limit, continuous integration under 80 minutes, from a table of measured CPU by bench, faults and
       build.
     - the clean-clone continuous-integration run's CPU table in the README
   * - 34
     - The model's new tables grow the model bench, which the pump fault reruns at every corner after the
       benches, and a seeded noise source in it would shorten its steps.
     - moderate
     - The model bench measures at the accuracy the model needs, within 1,200 CPU-seconds a corner, and the
       injected-noise check is a make target outside continuous integration.
     - the model bench's CPU at each corner in the README (clean-clone run of 45213d5); the injected-noise check is
       open
   * - 35
     - Running the model's relock with the detector bench's worst-seed offsets would put the detector's eight
       seeds inside the model bench.
     - moderate
     - The relock runs with the model bench's own offsets, and the model's guide states the margin that the
       worst seed leaves.
     - rows relock_time and static_phase: the relock runs with the model bench's own PFD and sampler offsets,
       and the model guide gives the margin that the detector bench's worst seed leaves, from the clean-clone
       run of 45213d5

This review found sound the fine bench's 2 ps step (its steps scatter by 0.013 LSB rms against a 1 ps run, and by
0.05 to 0.12 LSB at 3 and 4 ps), the model loop's relock between the range ends at tt (3.0 to 4.5 GHz in 0.26 us
and back in 0.30 us), the band search's direction and end-band counts, the accumulator's saturation, the
controller's synthesis (2,420 cells, no latches), the reset test, the loop model's crossover formula and roots,
the noise code's factors, the Verilog-A, the spur formula and the osc bench's overlap bands. The second reading
found sound that moving the aperture replica leaves the net pump charge and the spur as they are, that the fine
lines' source impedance does not reach the fine capacitance, and that fraction bits in the accumulator leave the
lock window, cold start and relock unchanged.

Review of the repairs
---------------------

The landed repairs of continuous integration, the fine bank, the lock figures, the controller and the loop model
were read with a clean-clone continuous-integration run on a host slower than the project's own, and runs on a
scratch copy: the model loop at tt with its reference crossings on time points, the whole loop's code deck at
ff, and the whole transistor loop at the controller's own pump code. Findings 41 to 46 and 53 concern the
controller, its bench and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The whole loop ran at pump code 7, one above the code 6 that the controller's map gives band 48, so
       lock_typical was met at a proportional gain that the product never applies.
     - serious
     - The whole loop's preset pump code is ``slotune.loopmodel.pump_code`` of its band, the function the model
       uses.
     - rows lock_typical and lock_typical_start (``loop`` bench at tt, pump code 6: 1.62 ps after 70 cycles,
       start 71.8 ps late), in the clean-clone run of 1210330
   * - 37
     - The cap of 64 cycles left four cycles of margin: at the controller's code the loop settles at cycle 70.
     - serious
     - A cap of 96 cycles, half as much again; the run still ends at its first settled check.
     - row lock_typical (``loop`` bench at tt, settled at cycle 70 of 96), in the clean-clone run of 1210330
   * - 38
     - A start on the wrong side or outside the planned window only printed a warning, so an early start that
       cancels the slow preset would pass.
     - moderate
     - The whole loop, the settling run and the ten-cycle run fail when the first compared edge falls outside
       60 to 80 ps late (``slotune.loop_start.check_start``).
     - rows lock_typical_start, lock_settle, lock_count and lock_sign (starts of 66.4 to 74.0 ps late in the
       clean-clone run of 1210330); ``tests/test_loop_start.py`` and ``tests/test_settle.py``
   * - 39
     - The model loop's reference crossed its bridge's threshold between time points, so ref_clk landed 1 to
       11 ps late at random and every model window read 4.00 ps.
     - serious
     - Each reference edge is two ramps with a corner on the crossing, event times are written in
       femtoseconds, and a model run fails when its ref_clk edges spread by 0.5 ps or more modulo the period.
     - rows cold_start, relock_time and model_agreement (``model`` and ``loop`` benches; windows after lock of
       0.58 to 2.50 ps in the clean-clone run of 1210330); ``tests/test_model_loop.py``
   * - 40
     - model_agreement had no model side, and the Python loop model was never set beside the ngspice model
       loop.
     - serious
     - The model loop runs the ten-cycle run's preset relock and first error at the transistors' lock code, and
       the Python loop model's step at the same gears is drawn with both in the model guide.
     - row model_agreement at every corner (``loop`` bench, ``slotune.model_step``: 4.15, 14.67 and 8.83% at
       tt, ss and ff), in the clean-clone run of 1210330
   * - 41
     - The logic bench closes its loops around committed tt tables that are already stale.
     - moderate
     - The tables name their sources by a hash and a make target regenerates them.
     - ``logic`` bench, which stops on tables whose SHA-256 of the model bench's netlists and decks differs from
       the tree's (``tests/test_logic_bench.py``, ``tests/test_table_source.py``); tables regenerated with
       ``make logic-tables`` from the model bench's run at tt on 58b7efb, whose N = 14 search ends on band 65 as
       the model loop's does
   * - 42
     - The logic bench's phase checks use the signed mean, which a loop ringing by ±20 ps passes.
     - moderate
     - The mean magnitude against the same 10 ps.
     - ``logic_bench``: the 16 phase checks of the logic bench, in the cold starts, the relock, the end bands
       and the slip cases among others (mean magnitudes of 0.02 to 2.38 ps), in the logic bench on 7bb25cd
   * - 43
     - A CODEn write is never range-checked, so a stored pump code of 0 leaves no proportional path.
     - moderate
     - Refuse such a write with the bus error, as GAIN does.
     - row logic_bench (logic bench case ``code_range``: pump 0 on each CODEn, pump 4 under the lowest code 5,
       bits 19 and 31, and pump 3 and 8 at map offsets 0 and 9 refused with error 3 and CODEn kept, a relock
       from pump 5 locked in 0.67 us), in ``signoff sim signoff/slotune.toml logic --corner tt`` on 8ece390;
       ``tests/test_driver.py``
   * - 44
     - Four mode changes have no bench case.
     - moderate
     - One logic-bench case each, checking the states seen, m, the CODEn stored and the reset values.
     - ``logic_bench`` cases relock_in_search, ratio_in_relock, store_command and reset_in_search, in the
       logic bench on 7bb25cd
   * - 45
     - The reset test does not look at the first two edges and checks only for unknown bits.
     - moderate
     - Pull rst_n low at 1 ps and check every output's reset value from that edge.
     - row logic_reset (``tests/logic/reset_tb.sv``: rst_n high at start and pulled low at 1 ps, every output
       against its reset value from that edge and the fine code from the first reference edge, reset_unknown = 0
       on 8ece390); ``tests/test_logic_bench.py`` runs it on a copy of ``rtl/`` with
       ``tests/faults/reset_sync_flop.patch``, whose bus_error flip-flop is reset on the clock, and it fails
       with a count of 1
   * - 46
     - No closed-loop case has GAIN's fine codes per band step differ from the ring's real band step.
     - moderate
     - Relearn cases at 0.6 and 1.5 times GAIN's value. The reset value 19 is the mean of the steps up from
       fine 60 and down from fine 3 at band 48 of the tables at tt (19.23 and 19.22 codes); the 18 came from
       the next band's offset at fine 0 in codes of equal period.
     - ``logic_bench`` cases relearn_narrow and relearn_wide (relearnt one band up, stored fine codes 56 and 39
       against 56.14 and 38.93 from the tables) and reset_in_search (GAIN's reset value against the tables), in
       the logic bench on 7bb25cd; ``tests/test_ring_tables.py``
   * - 47
     - A clean-clone run on a slower host took 91 minutes, and the runs still to come would take it near 100.
     - serious
     - The ten-cycle runs and the model loop run beside the whole loop inside the loop bench, and continuous
       integration prints each run's CPU and wall-clock, the longest bench run and the fault phase.
     - the clean-clone continuous-integration run's CPU table and critical path in the README (run of 1210330,
       54 minutes)
   * - 48
     - The whole loop's code deck at ff stops at the dividers' release with 6 ps between the windows, and its
       operating point at band 141 needs the 10 GOhm shunt.
     - moderate
     - The ten-cycle decks carry the loop deck's shunt and step at most 4 ps between the windows at ff.
     - rows lock_count and lock_sign at ff (``loop`` bench), in the clean-clone run of 1210330
   * - 49
     - Running the jitter estimate at tt alone would stop the model bench at ss and ff, where its sigma sets
       the top of the sampler's gain range.
     - serious
     - The estimate stays at every corner, and only the jitter row is printed at tt.
     - rows bandwidth_high and peaking at every corner (``model`` bench), in the clean-clone run of 1210330
   * - 50
     - The budget divided all CPU by 8 cores, but the faults run after every bench on about 3 cores.
     - serious
     - The wall-clock is modelled as the bench phase, then the fault phase, then the build, and the bar is 80
       minutes on the project's own host.
     - the clean-clone continuous-integration run's wall-clock and critical path (run of 1210330: bench phase
       2347 s, fault phase 859 s)
   * - 51
     - loop.agreement_pct needs model tables that only the model bench measures, and the model's lock code sat
       0.7 codes from the transistors'.
     - serious
     - The loop bench measures the one-band inputs through ``slotune.model_inputs`` and ``slotune.ringfit``,
       offsets the model ring to the transistors' measured lock code, and starts both from the same first
       error.
     - row model_agreement at every corner (``loop`` bench), in the clean-clone run of 1210330
   * - 52
     - A correction sign read from the integrator in the first cycle prints 0 on a healthy loop, since the
       sigma-delta dithers the fine code.
     - serious
     - The sign is the pump's net charge and the sampler's decision in the first cycle; the integrator's
       direction over the ten cycles is printed beside.
     - row lock_sign at every corner (``loop`` bench, ``slotune.ten_cycles``), in the clean-clone run of
       1210330
   * - 53
     - A datasheet written before the controller's repairs would carry stale register values and no flow
       figures.
     - moderate
     - The datasheet's register, error-code and row tables follow the controller's repairs.
     - the datasheet: CODEn's checked write and the lock flag's loss in Pins and Registers, error 3 on a
       refused CODEn write in Error codes, the controller's power and layout from ``make flow`` on 29ab637, and
       the row table's corners (the five flow rows among them) from the clean-clone run of 2e44db0, written by
       ``make datasheet KEEP_MARGINS=1``

A model-loop run after that review found one more fault:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 54
     - Loss of lock was blind to a slip rate under 6.25%: a −1.9% step of the ring in the model loop at tt
       railed vp, the loop slipped continuously with its fine code still, and lock stayed high.
     - serious
     - The sequencer tallies feedback edges against reference cycles since lock, tolerates the synchroniser's
       one edge once, drops lock at a difference of 2, and steers the band by the slip's sign until the loop
       pulls in again.
     - ``logic_bench`` cases slip_fast and slip_slow (lock lost 68 and 134 cycles after a step of +2% and −2%,
       relocked 249 and 230 cycles later, then held 8192 cycles) and slip_small (lock held through +0.1%), in
       the logic bench on 7bb25cd; ``tests/logic/ctrl_tb.sv`` (the ring 10% fast)

A logic-bench case that relocks after the ring has moved found one more fault:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 74
     - Relocked to codes the ring had left by 5%, lock rose and CODE2 was stored while the loop slipped.
     - serious
     - An exact mid-period feedback tally from each release; a stray edge restarts.
     - ``logic_bench`` moved cases, on dcf69e9

A continuous-integration run on a slower host found one more fault:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 75
     - Continuous integration passed its 120 minutes: eight runs at a time left the flow, and the pump fault's
       third model-bench rerun, to the end of their phases.
     - serious
     - Every run at once; the fine seeds at nice 19, other simulations at nice 10, the closed loop at normal
       priority; readings every 5 cycles.
     - the clean-clone run of a0537b6, whose wall-clock ``.ci/run`` prints
