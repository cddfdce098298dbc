# Slotune datasheet

Slotune is a clock generator for the network-on-chip of a switch die. It multiplies a 250 MHz reference by
N = 12, 14, 16 or 18 to give 3.0, 3.5, 4.0 or 4.5 GHz, and a change of ratio relocks from the codes stored at
that ratio's last lock, without a new band search. It is a hybrid PLL, pre-layout, on the ASAP7 predictive
FinFET kit at 0.7 V. A tri-state PFD and a current-steering charge pump drive a resistor divider and the MOS
varactors of a three-stage ring, and this proportional path sets the loop's bandwidth. A StrongARM sampler
decides early or late on every reference edge, and the controller integrates the decisions into the 6-bit code
of a matrix-decoded fine bank. An 8-bit binary band bank on every stage sets the range. The controller is
synthesisable SystemVerilog behind a register bus, and a C driver acts as its bus master.

```
           +---------+ ref_clk
 ref_in -->| ref_buf |---+-----------------------------------------------------+--------------+
           +---------+   |           +------+                                  |              |
                         |           | bias |                                  |              |
                         |           +------+                                  |              |
                         v              | ibias                                v              v
           fb         +-----+ up, dn +------+ vp    +-------------+       +---------+   +--------------+
 +------------------->| pfd |------->| pump |---+-->| prop_filter | fb -->| sampler |   | fine_decoder |
 |                    +-----+        +------+   |   +-------------+       +---------+   +--------------+
 |                       ^            ^         |                              |          ^          |
 |                       |            |         |                              | early    | fine     |
 |                       |            |         |                              v          |          |
 |                       |            |         |                     +----------------+  |          |
 |                       |            |         |              fb --->| controller     |--+          |
 |                       | pfd_en     |         |                     |                |<-- rst_n    |
 |                       +------------|---------|---------------------| sequencer,     |<-> bus      |
 |                              pump  +---------|---------------------| band search,   |--> lock,    |
 |      m, restart                              |                     | lock,          |    fail,    |
 |     +----------------------------------------|---------------------| registers,     |    busy     |
 |     |        restart                         |                     | accumulator    |             |
 |     |       +--------------------------------|---------------------|                |             |
 |     |       |               band             |                     |                |             |
 |     |       |             +------------------|---------------------|                |             |
 |     |       |             |                  |                     +----------------+             |
 |     v       v             v                  v vp                                     c, w, r, s  v
 |  +------+ +------+ n3  +------------------------------------------------------------------------------+
 +--| divm |<| div2 |<----| ring: three stages, with band cells and a varactor on each node and the fine |
    +------+ +------+     | bank on one node                                                             |
      clk_half            +------------------------------------------------------------------------------+
                                                                                   | n2
                                                                                   v
                                                                              +---------+
                                                                              | out_buf |--> clk_out
                                                                              +---------+
```

fb goes to the PFD, the sampler and the controller's feedback counter. ref_clk goes to the PFD and clocks the
sampler, the controller and the fine decoder, which writes its lines after the falling edge. The bias block is a
resistor-referenced mirror, and prop_filter is the resistor divider and ripple capacitor on vp.

## Pins

| Pin | Direction | Width | Description |
|---|---|---|---|
| ref_in | in | 1 | 250 MHz reference, buffered on chip into ref_clk |
| clk_out | out | 1 | output clock, N times the reference, driving 50 fF of spine input |
| vdd | supply | | 0.7 V for every analog block |
| vss | ground | | |
| rst_n | in | 1 | asynchronous reset of the controller, active low, released on the second rising ref_clk edge after rst_n rises |
| bus_valid, bus_write | in | 1 | bus access, sampled on the rising ref_clk edge |
| bus_addr | in | 3 | register address |
| bus_wdata | in | 32 | write data |
| bus_rdata | out | 32 | read data, valid the cycle after a read access and 0 otherwise |
| bus_error | out | 1 | pulse the cycle after an access to address 7, a write to STATUS or a refused write to GAIN or CODEn |
| lock | out | 1 | high while the loop is locked and tracking; rises after 64 reference cycles at the settling gear with the fine code within ±2 codes and every feedback edge within half a reference period of its reference edge since the dividers' release; falls when the fine code reaches a rail or a feedback edge lies more than half a period from its reference edge, and the controller then re-acquires on its own |
| fail | out | 1 | high after a failed calibration or a refused relock, until the next start or relock that is taken |
| busy | out | 1 | high while a cold start or relock runs |

The bus is synchronous to ref_clk, so ref_in must run for the bus to work and for reset to be released. After
reset the dividers are held, the pump is off and the ring runs at band 128 until a cold start or relock is
written.

The controller's own ports are internal to the IP. Its rst_n, bus and flags are the pins above, and every output
comes from a flip-flop apart from busy, which is decoded from the state register.

| Port | Direction | Width | Description |
|---|---|---|---|
| ref_clk | in | 1 | 250 MHz buffered reference |
| fb | in | 1 | divider output, asynchronous to ref_clk |
| early | in | 1 | sampler decision retimed on ref_clk (1 means the feedback edge came first, so the ring is fast) |
| band | out | 8 | band code, the same on all three stages |
| fine | out | 6 | fine code, latched by the fine decoder after the falling ref_clk edge |
| pump | out | 4 | pump code (4 to 15 units) |
| m | out | 2 | divm code, M = 6 + m |
| pfd_en | out | 1 | low holds the PFD in reset and the pump off |
| restart | out | 1 | high holds div2 and divm, released on a rising ref_clk edge |

## Operating conditions

| Condition | Value |
|---|---|
| Kit | ASAP7 predictive FinFET, schematic (pre-layout) |
| Supply vdd | 0.7 V ±5% (0.665 to 0.735 V) |
| Temperature | −40 to 125 °C |
| Reference ref_in | 250 MHz (simulated with 50 ps edges through 50 Ω) |
| Ratio N | 12, 14, 16 or 18 |
| Output clk_out | 3.0, 3.5, 4.0 or 4.5 GHz, with the ring's bands covering 3.0 to 4.5 GHz continuously |
| Output load | 50 fF of spine input |
| Simulation corners | tt (0.7 V, 27 °C), ss (0.665 V, 125 °C) and ff (0.735 V, −40 °C), with resistors and capacitors spread 20% with the corner |

| CTRL.ratio | N | divm ratio M | clk_out |
|---|---|---|---|
| 0 | 12 | 6 | 3.0 GHz |
| 1 | 14 | 7 | 3.5 GHz |
| 2 | 16 | 8 | 4.0 GHz |
| 3 | 18 | 9 | 4.5 GHz |

## Registers

You start the clock with a write of CTRL that sets enable, the ratio and start, and then read STATUS until lock
or fail rises. The driver's `slotune_cold_start` and `slotune_relock` make these accesses for you. Every
register is cleared or set to its reset value while rst_n is low and until its synchronous release.

| Address | Name | Access | Reset |
|---|---|---|---|
| 0 | CTRL | read, write | 0x00000000 |
| 1 | STATUS | read only | 0x00000000 |
| 2 to 5 | CODE0 to CODE3, for N = 12, 14, 16 and 18 | read, checked write | 0x00000000 |
| 6 | GAIN | read, checked write | 0x001315A2 |
| 7 | none | bus_error on any access | |

Unlisted bits read as 0 and ignore writes. A read returns its data the cycle after the access.

### CTRL (address 0)

| Bits | Field | Access | Reset | Description |
|---|---|---|---|---|
| [0] | enable | read, write | 0 | 0 keeps the sequencer in IDLE, with the dividers held, the pump off and the fine code still |
| [2:1] | ratio | read, write | 0 | 0 to 3 for N = 12, 14, 16 and 18 |
| [3] | start | write, reads 0 | 0 | 1 begins a cold start |
| [4] | relock | write, reads 0 | 0 | 1 relocks from CODEn of the ratio |

A CTRL write takes effect on the next reference cycle, with the ratio written in the same access. A write with
start or relock set is a command. When both are set, the cold start is taken. A command clears STATUS[8], so a
bus error from before it never fails its calibration. The relock time holds for codes stored at the present
supply and temperature. After a change that has moved the ring further since the store, a relock takes longer
than the relock time or ends in a calibration failure, and a cold start then gives the cold-start time. A relock
to a ratio whose CODEn has valid clear is refused. CTRL then keeps its value, fail rises on the next cycle, and a
locked loop stays locked (the controller guide, section Relock from stored codes).

### STATUS (address 1)

| Bits | Field | Access | Reset | Description |
|---|---|---|---|---|
| [0] | lock | read | 0 | lock flag, as the lock pin |
| [1] | fail | read | 0 | failure flag |
| [2] | busy | read | 0 | high in the states of a cold start or relock before lock (1 to 9) |
| [7:4] | state | read | 0 (IDLE) | sequencer state, coded as in the controller guide, section States |
| [8] | bus error | read | 0 | a bus error since the last STATUS read or command, cleared by either |

A write to STATUS changes nothing and raises bus_error.

### CODE0 to CODE3 (addresses 2 to 5)

| Bits | Field | Access | Reset | Description |
|---|---|---|---|---|
| [7:0] | band | read, checked write | 0 | band code |
| [13:8] | fine | read, checked write | 0 | fine code |
| [17:14] | pump | read, checked write | 0 | pump code |
| [18] | valid | read, checked write | 0 | the codes may be used by a relock |
| [31:19] | none | read, checked write | 0 | reads 0 |

At lock the controller writes CODEn of the ratio with the band, the lock window's mean fine code rounded, the
pump code and valid set. This store overrides a bus write to the same CODEn in the same cycle, while a write to
another CODEn in that cycle lands. A write with valid set presets the codes for a relock, as the driver's
`slotune_preset_relock` does.

A write to CODEn is refused when any of bits 31:19 is set, or when valid is set and the pump code is under the
pump map's lowest code. That code is clamp(offset, 4, 15) with the offset of GAIN at the time of the write (5 at
reset), since the map gives it at band 0. CODEn then keeps its value and bus_error is raised. Every band and fine
code is taken, and a write with valid clear is taken whatever its pump code, since such codes are never
recalled. The reasons are given in the controller guide, section Registers.

### GAIN (address 6)

| Bits | Field | Access | Reset | Description |
|---|---|---|---|---|
| [3:0] | acquisition gear | read, checked write | 2 | gear F in ACQUIRE, at most 10 |
| [7:4] | tracking gear | read, checked write | 10 | gear F in TRACK, at most 10 |
| [11:8] | pump map offset | read, checked write | 5 | offset of the pump code over the band (the controller guide, section Pump map) |
| [15:12] | pump map slope | read, checked write | 1 | slope of the pump code over the band |
| [21:16] | fine codes per band step | read, checked write | 19 | the fine code's move when the band steps, 4 to 56 |

A write to GAIN is refused as a whole when either gear is above 10 or the fine codes per band step lie outside 4
to 56. GAIN then keeps every field and bus_error is raised. The reasons for the reset values are given in the
controller guide, section Registers.

## Error codes

The driver returns these codes from its calls and shows the kept one on its error output. The first error ends
the queued sequence. The queue is emptied, the code is kept until `slotune_clear`, and later calls that queue
an operation return it. A call refused for its argument (codes 4 and 5) makes no bus access and returns its own
code, while the first error stays the kept one.

| Code | Name | Returned when |
|---|---|---|
| 0 | `SLOTUNE_OK` | no error |
| 1 | `SLOTUNE_ERR_CALIBRATION` | a STATUS read during a cold start or relock shows fail, once a read has shown the command taken (busy high, or lock and fail both low) or after 16 reads |
| 2 | `SLOTUNE_ERR_TIMEOUT` | neither fail nor an accepted lock has been read within the timeout after the CTRL write (4096 reference cycles, which `slotune_dpi_set_timeout` can change), where lock is accepted only after a read since the command has shown it low |
| 3 | `SLOTUNE_ERR_BUS` | bus_error is high on a rising ref_clk edge (after an access to address 7, a write to STATUS, or a write to GAIN or CODEn that is refused, including the CODEn write of `slotune_preset_relock`, whose relock is then not written), or a STATUS read during a cold start or relock shows STATUS[8] |
| 4 | `SLOTUNE_ERR_REGISTER` | `slotune_read` of an address above 6, or `slotune_write` to STATUS or an address above 6 (the raw calls are not checked) |
| 5 | `SLOTUNE_ERR_RATIO` | `slotune_cold_start`, `slotune_relock` or `slotune_preset_relock` with N other than 12, 14, 16 or 18 |
| 6 | `SLOTUNE_ERR_CODES` | `slotune_relock` reads CODEn of the ratio with valid clear (the relock is then not written), or CODEn read after lock has valid clear |
| 7 | `SLOTUNE_ERR_QUEUE` | a call finds 32 operations queued, or `slotune_scenario` is given an unknown scenario |

## Specification rows

Generated by slotune/margin_runs.py (`make datasheet`) from three runs. The corners' figures come from the sign-off
run (`signoff run`) of a clean-clone continuous-integration run on commit 55bcbf4, with 0.15 fF of wire on every
net. The doubled-wire-load column is the worst corner of `make margins` on commit d89a835 (0.3 fF on every net),
and the crossings column the worst of the four cases of `make crossings` (on 87502c0, d89a835). The margin is the
distance from the worst corner's figure to the limit in the row's unit, negative where the limit is missed. The
margin runs are in the document Margins at doubled wire loads, and the crossing runs in the document Crossings.

| Row | Limit | tt | ss | ff | Margin | Doubled wire loads | Crossings | Run |
|---|---|---|---|---|---|---|---|---|
| lock_typical | at most 10 ps | 1.623 |  |  | 8.377 | 2.222 (tt, margin 7.778) | not run | schematic, loop bench |
| lock_typical_start | at least 50 ps | 71.83 |  |  | 21.83 | 71.31 (tt, margin 21.31) | not run | schematic, loop bench |
| lock_settle | at most 10 ps | 0.887 | 1.124 | 0.759 | 8.876 | 1.621 (tt, margin 8.379) | not run | schematic, loop bench |
| lock_count | at most 0 cycles | 0 | 0 | 0 | 0 | 0 (tt, margin 0) | not run | schematic, loop bench |
| lock_sign | at least 1 | 1 | 1 | 1 | 0 | 1 (ff, margin 0) | not run | schematic, loop bench |
| model_agreement | at most 20 % | 4.151 | 14.67 | 8.826 | 5.333 | 11.11 (ss, margin 8.891) | not run | model loop against the schematic, loop bench |
| power | at most 16 mW | 3.509 |  |  | 12.49 | 3.514 (tt, margin 12.49) | not run | schematic, loop bench |
| fine_dnl | at most 0.6 LSB | 0.4405 | 0.4448 | 0.4027 | 0.1552 | 0.4407 (ss, margin 0.1593) | 0.1524 (slow_passives_low, margin 0.4476) | schematic, fine bench |
| fine_monotonic | at most 0 codes | 0 | 0 | 0 | 0 | 0 (tt, margin 0) | 0 (slow_passives_low, margin 0) | schematic, fine bench |
| cold_start | at most 3 us | 1.628 | 1.82 | 1.652 | 1.18 | 2.188 (ss, margin 0.812) | not run | model loop, model bench |
| relock_time | at most 1 us | 0.2399 | 0.252 | 0.228 | 0.748 | 0.2759 (tt, margin 0.7241) | not run | model loop, model bench |
| bandwidth_low | at least 7 MHz | 10.05 | 8.967 | 14.89 | 1.967 | 7.84 (ss, margin 0.84) | not run | Python loop model on the model bench's tables |
| bandwidth_high | at most 21 MHz | 12.75 | 11.72 | 15.64 | 5.36 | 15.53 (ff, margin 5.468) | not run | Python loop model on the model bench's tables |
| peaking | at most 2 dB | 0.472 | 0.479 | 0.404 | 1.521 | 0.541 (ss, margin 1.459) | not run | Python loop model on the model bench's tables |
| jitter | at most 4.5 ps | 0.5575 |  |  | 3.942 | 0.5698 (tt, margin 3.93) | not run | estimate from simulated sensitivities and device noise, model bench |
| jitter_stretch (stretch) | at most 3.5 ps | 0.5575 |  |  | 2.942 | 0.5698 (tt, margin 2.93) | not run | estimate from simulated sensitivities and device noise, model bench |
| fail_flag | at least 1 | 1 | 1 | 1 | 0 | 1 (ff, margin 0) | not run | model loop, model bench |
| step_recover | at most 2 us | fails at +2.5%, no figure | fails at +2.5%, no figure | fails at +2.5%, no figure |  | not run | not run | model loop, model bench |
| lock_false | at most 0.5 us | fails at +2.5%, no figure | fails at +2.5%, no figure | fails at +2.5%, no figure |  | not run | not run | model loop, model bench |
| range_low | at most 3 GHz | 1.421 | 0.7737 | 2.722 | 0.278 | 2.722 (ff, margin 0.278) | 2.016 (fast_passives_high, margin 0.984) | schematic, osc bench |
| range_high | at least 4.5 GHz | 6.77 | 4.997 | 9.022 | 0.497 | 4.973 (ss, margin 0.473) | 5 (slow_passives_low, margin 0.5) | schematic, osc bench |
| band_overlap | at least 25 % | 67.39 | 47.72 | 81.18 | 22.72 | 43.22 (ss, margin 18.22) | 47.83 (slow_cold, margin 22.83) | schematic, osc bench |
| ref_spur | at most -32 dBc |  | -40.38 |  | 8.38 | -39.75 (ss, margin 7.75) | -39.55 (slow_cold, margin 7.55) | schematic, detector bench |
| static_phase (stretch) | at most 10 ps | 1.487 | 2.004 | 0.973 | 7.996 | 2.019 (tt, margin 7.981) | 1.824 (slow_cold, margin 8.176) | schematic, detector bench |
| divider_top_speed | at most 0 cycles | 0 | 0 | 0 | 0 | 0 (tt, margin 0) | 0 (slow_passives_low, margin 0) | schematic, divider bench |
| logic_bench | at most 0 | 0 |  |  | 0 | not run | not run | logic bench (Verilator and Icarus) |
| logic_reset | at most 0 | 0 |  |  | 0 | not run | not run | logic bench (Verilator and Icarus) |
| flow_setup_slow | at least 0 ns | 0.7557 |  |  | 0.7557 | not run | not run | OpenROAD flow |
| flow_hold_slow | at least 0 ns | 0.055 |  |  | 0.055 | not run | not run | OpenROAD flow |
| flow_setup_fast | at least 0 ns | 0.9869 |  |  | 0.9869 | not run | not run | OpenROAD flow |
| flow_hold_fast | at least 0 ns | 0.0237 |  |  | 0.0237 | not run | not run | OpenROAD flow |
| flow_routed | at most 0 | 0 |  |  | 0 | not run | not run | OpenROAD flow |
| pfd_overlap | at most 30 ps | 16.91 | 23.26 | 12.54 | 6.74 | 25.77 (ss, margin 4.23) | 23.11 (slow_passives_low, margin 6.89) | schematic, pfd bench |
| fb_high | at least 1.7 ns | 1.781 | 1.784 | 1.779 | 0.079 | 1.782 (ff, margin 0.082) | 1.778 (fast_passives_high, margin 0.078) | schematic, divider bench |
| divider_restart | at most 0 | 0 | 0 | 0 | 0 | 0 (tt, margin 0) | 0 (slow_passives_low, margin 0) | schematic, divider bench |
| fine_decode | at most 0 | 0 | 0 | 0 | 0 | 0 (tt, margin 0) | 0 (slow_passives_low, margin 0) | schematic, decoder bench |
| ref_edge | at most 20 ps | 11.46 | 16.52 | 8.74 | 3.48 | 15.09 (ss, margin 4.91) | 16.47 (slow_passives_low, margin 3.53) | schematic, decoder bench |
| sampler_decisions | at most 0 | 0 | 0 | 0 | 0 | 0 (tt, margin 0) | 0 (slow_passives_low, margin 0) | schematic, sampler bench |

What each row measures:

| Row | Figure | Measures |
|---|---|---|
| lock_typical | loop.lock_error_ps | whole transistor loop at 4 GHz with the accumulator acting: phase error averaged over the final 20 reference cycles |
| lock_typical_start | loop.start_error_ps | phase error at the start of the whole transistor loop run, from preset codes and voltages |
| lock_settle | loop.settle_error_ps | settling run with behavioural oscillator and dividers fitted at this corner, transistor detector and pump: phase error averaged over the final 20 reference cycles |
| lock_count | loop.count_errors | ten reference cycles on transistors alone, started in lock: feedback periods other than N ring periods, plus 1 when the ring edges over the ten reference cycles differ from 10 N by more than one |
| lock_sign | loop.correction_sign | ten reference cycles on transistors alone, started in lock with a phase step: 1 when the pump's net charge, within half to twice that expected for the step, and a changed sampler decision both correct in the right direction |
| model_agreement | loop.agreement_pct | model against transistors on the response to the same phase step: worst difference of the correction taken since the step, as a share of the transistors' correction, over ten reference cycles, with the model ring re-centred on the transistors' lock code |
| power | loop.power_mw | supply power of every transistor block in lock at 4 GHz |
| fine_dnl | fine.dnl_max_lsb | worst DNL of the fine bank over its 64 codes and the fixed mismatch seeds (threshold offset 15 mV sigma per device), untrimmed, transistors |
| fine_monotonic | fine.reversals | fine codes whose step moves the frequency the wrong way, over the fixed mismatch seeds, transistors |
| cold_start | model.cold_lock_us | cold start to the lock flag, worst of N = 12, 14, 16 and 18, model fitted to this corner's block benches |
| relock_time | model.relock_us | N from 14 to 16 from stored codes, with the ring 10 fine codes slower than when they were stored: time until the phase error averaged over 20 reference cycles stays under 10 ps, model |
| bandwidth_low | model.bw_min_mhz | lowest closed-loop -3 dB bandwidth over the four ratios, model |
| bandwidth_high | model.bw_max_mhz | highest closed-loop -3 dB bandwidth over the four ratios, model |
| peaking | model.peaking_max_db | highest closed-loop peaking over the four ratios, model |
| jitter | model.jitter_ps | integrated jitter 10 kHz to 100 MHz at 4 GHz, estimated from the ring's impulse sensitivity, device .noise and pump .noise, model |
| jitter_stretch | model.jitter_ps | stretch goal for the integrated jitter, model |
| fail_flag | model.fail_flag | 1 when a target that no band reaches, 10% and 2.5% beyond band 0, raises the failure flag and the driver returns its calibration error code, model |
| step_recover | model.step_recover_us | N = 16 locked and tracking, the ring stepped by +2.5% and by -2.5% (about 9 mV of supply): time from the step until the phase error averaged over 20 reference cycles stays under 10 ps, the worse of the two, model |
| lock_false | model.lock_false_us | longest time with the lock flag high while the phase error averaged over 20 reference cycles exceeds 50 ps, over the ring-step runs and the cold starts, model |
| range_low | osc.fmin_ghz | lowest frequency of the ring, top band and fine code at full capacitance, transistors, oscillator bench |
| range_high | osc.fmax_ghz | highest frequency of the ring, band and fine code at zero, transistors, oscillator bench |
| band_overlap | osc.overlap_min_pct | worst overlap of two adjacent bands that reach into 3.0 to 4.5 GHz, as a share of the fine-bank span, transistors, oscillator bench |
| ref_spur | detector.spur_dbc | reference spur from the detector and pump in lock with the oscillator's gain, worst over the fixed mismatch seeds, untrimmed, transistors |
| static_phase | detector.static_phase_ps | static phase error in lock, worst over the fixed mismatch seeds, untrimmed, transistors |
| divider_top_speed | divider.count_errors | reference-length windows in which the transistor TSPC divide-by-2 and divide-by-6 to 9 chain, clocked by the ring at its fastest and slowest codes, gives a wrong count |
| logic_bench | logic.failures | failed checks of the self-checking logic bench around the model, listed misses aside |
| logic_reset | logic.reset_unknown | outputs still unknown after reset in the Icarus reset test |
| flow_setup_slow | flow.setup_slack_slow_ns | worst setup slack of the routed logic at the slow corner, 5% derate |
| flow_hold_slow | flow.hold_slack_slow_ns | worst hold slack of the routed logic at the slow corner, 5% derate |
| flow_setup_fast | flow.setup_slack_fast_ns | worst setup slack of the routed logic at the fast corner, 5% derate |
| flow_hold_fast | flow.hold_slack_fast_ns | worst hold slack of the routed logic at the fast corner, 5% derate |
| flow_routed | flow.route_violations | router violations of the routed logic |
| pfd_overlap | pfd.overlap_ps | time both up and dn are high when reference and feedback coincide, transistors, PFD bench |
| fb_high | divider.fb_high_ns | feedback high time at N = 18, scaled to a ring at exactly 4.5 GHz, so the sampler reads its level, transistors, divider bench |
| divider_restart | divider.restart_errors | restarts after which the first feedback edge does not come exactly N ring periods later, transistors, divider bench |
| fine_decode | decoder.errors | fine lines that differ from the meander table, or glitch, after a clock edge, over all codes up and down, transistors, decoder bench |
| ref_edge | decoder.ref_edge_ps | worst 20 to 80% edge of the buffered reference clock, transistors, decoder bench |
| sampler_decisions | sampler.errors | wrong sampler decisions for feedback offsets more than 3 ps from the aperture, transistors, sampler bench |

## Crossings

Each block's shortest bench (osc, the fine bench's nominal run, divider, PFD, sampler, decoder and detector) was
run once outside the sign-off run at four crossings that the three corners leave out. The table of every row lists
the worst figure over them, and the document Crossings gives each case's.

| Case | Conditions | Runs that failed | Rows missed |
|---|---|---|---|
| slow_cold | ss at 0.665 V and −40 °C | none | none |
| fast_hot | ff at 0.665 V and 125 °C | none | none |
| slow_passives_low | ss with rscale and cscale 0.8 | none | none |
| fast_passives_high | ff with rscale and cscale 1.2 | none | none |

Every block works at every crossing and meets each of its rows there, so no crossing is kept as a row of its own.
The benches' own stops on the way are in the design failures, section Margin and crossing runs.

## Power by block at 4 GHz

The figures below are from the schematic (transistors from the SPICE netlists, with 0.15 fF of wire on every
net) at the typical corner (tt, 0.7 V, 27 °C), in the clean-clone continuous-integration run of commit e77ea71.
Each block bench reads its block on a supply of its own, loaded by its next stage. In the loop bench the
controller runs as logic in d_cosim and the kit buffers at its bridges draw from a separate supply, so the whole
loop's figure holds no logic.

| Block | Power | Conditions | Run (figure) |
|---|---|---|---|
| Ring | 3.072 mW | band 49, the band nearest 4 GHz (4.045 GHz at fine 0, 3.929 GHz at fine 63), mean of fine codes 0 and 63, vp held at 0.35 V, loaded by out_buf and the dividers | osc bench (`power_mw`), schematic |
| out_buf | 158.3 µW | rail-to-rail 4 GHz input, 50 fF of spine | decoder bench (`out_power_uw`), schematic |
| fine_decoder | 1.19 µW | every code up and back down, one code a reference cycle | decoder bench (`decoder_power_uw`), schematic |
| div2 and divm | 8.658 µW | 4.0 GHz input, M = 8 | divider bench (`power_uw`), schematic |
| sampler | 0.567 µW | 250 MHz clock, deciding both ways over its offset sweep | sampler bench (`power_uw`), schematic |
| ref_buf, pfd, pump, bias and prop_filter | 0.268 mW | the whole loop less the five rows above | difference of the loop bench and the block benches above, schematic |
| Controller | 0.431 mW | in lock, ref_clk and fb at 250 MHz, OpenSTA's default activity, the kit's slow Liberty (ss, 0.63 V, 100 °C), routed with extracted parasitics | flow bench (`power_mw`), sign-off run of the clean-clone continuous-integration run of 55bcbf4 |
| Whole loop, analog supply | 3.509 mW | locked at 4 GHz, N = 16, band 48, mean over the last 20 reference cycles | loop bench (`power_mw`), schematic |

The reference buffer, PFD, pump, bias and filter are not measured alone. Their row is a difference of runs
(3.509 mW less 3.241 mW), not a measurement of its own, so it also carries any change of the ring's power
between band 49 with vp held in the osc bench and band 48 in lock. The osc bench reads 3.07 mW at both bands.

Against the architecture's power budget, every measured share is well under its line:

| Share | Budget | Figure |
|---|---|---|
| Ring | 5 mW | 3.072 mW |
| Dividers and their buffer | 1.5 mW | 0.009 mW |
| Output buffer | 1 mW | 0.158 mW |
| Reference buffer, PFD, sampler, pump and bias | 1 mW | 0.269 mW, with the filter |
| Logic | 0.5 mW | 0.431 mW |
| Total | 9 mW | 3.940 mW, the loop's 3.509 mW and the controller's 0.431 mW |

The fine decoder has no line of its own in the budget. With the controller's figure, the IP draws about 3.9 mW at
4 GHz, a quarter of the 16 mW that the specification allows at the typical corner. The controller's figure comes
from a different corner's Liberty than the analog figures, since the kit's logic views are characterised at
0.63, 0.7 and 0.77 V and the flow times the slow and fast ones.

## Controller layout

The controller is the one block of the IP that is laid out. `make flow` runs it through the kit's
OpenROAD-flow-scripts (synthesis with read_slang at the slow corner, timing repair at the slow and fast corners,
clock tree, routing) and times the routed design with OpenSTA and its extracted parasitics, one corner's Liberty
at a time, with ref_clk at 4 ns, fb at 1.7 ns (the fastest feedback of the band search) and a 5% derate. The
figures are from the flow bench in the sign-off run of the clean-clone continuous-integration run of commit
55bcbf4, the run of the rows flow_setup_slow to flow_routed in the table of specification rows. `make flow` on
the controller of 9ebf18f gave the same figures.

| Figure | Value |
|---|---|
| Die | 1,041 µm² (core 792 µm² at 45% utilisation) |
| Standard cells | 3,229 besides tap and fill cells, 392 µm² |
| Worst setup slack | 0.756 ns slow, 0.987 ns fast |
| Worst hold slack | 0.055 ns slow, 0.024 ns fast |
| Restart through the Gray counter's clear | timed ref_clk to ref_clk, 1.692 ns of slack slow, 1.850 ns fast |
| Router violations | 0 |
| Power in lock | 0.431 mW (ref_clk and fb at 250 MHz, slow Liberty, default activity) |

## Plots

![Tuning curves at tt](plots/tuning_tt.png)

The tuning curves come from the osc bench at tt (schematic) in the continuous-integration run of 45213d5, with
every band in range at fine 0 and 63 and every 16th band elsewhere.

![Lock transient at tt](plots/lock_tt.png)

The lock transient shows the phase error and the fine code at each reference cycle, and vp through the run,
from the loop bench at tt (schematic, the whole transistor loop at N = 16) in the continuous-integration run of
1210330.

![Phase noise by source at tt](plots/phase_noise_tt.png)

The phase noise by source is a model figure from the model bench at tt in the clean-clone continuous-integration
run of 45213d5, at the tracking gear F = 10, where it integrates to 0.5575 ps from 10 kHz to 100 MHz. Phase noise
and random jitter are estimates from simulated sensitivities and device noise, because ngspice has no periodic
noise analysis and its devices are silent in a transient run. The ring's impulse sensitivity comes from charge
kicks in one transient on the schematic and the device noise from `.noise` at frozen points, and the Python loop
model shapes each source to the output (Jitter estimate, sections Ring and Loop).
