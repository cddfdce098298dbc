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
| bus_error | out | 1 | pulse the cycle after an access to address 7, a write to STATUS or a refused write to GAIN |
| lock | out | 1 | high while the loop is locked and tracking |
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
| 2 to 5 | CODE0 to CODE3, for N = 12, 14, 16 and 18 | read, write | 0x00000000 |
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
bus error from before it never fails its calibration. A relock to a ratio whose CODEn has valid clear is
refused. CTRL then keeps its value, fail rises on the next cycle, and a locked loop stays locked (the controller
guide, section Relock from stored codes).

### STATUS (address 1)

| Bits | Field | Access | Reset | Description |
|---|---|---|---|---|
| [0] | lock | read | 0 | lock flag |
| [1] | fail | read | 0 | failure flag |
| [2] | busy | read | 0 | high in the states of a cold start or relock before lock (1 to 9) |
| [7:4] | state | read | 0 (IDLE) | sequencer state, coded as in the controller guide, section States |
| [8] | bus error | read | 0 | a bus error since the last STATUS read or command, cleared by either |

A write to STATUS changes nothing and raises bus_error.

### CODE0 to CODE3 (addresses 2 to 5)

| Bits | Field | Access | Reset | Description |
|---|---|---|---|---|
| [7:0] | band | read, write | 0 | band code |
| [13:8] | fine | read, write | 0 | fine code |
| [17:14] | pump | read, write | 0 | pump code |
| [18] | valid | read, write | 0 | the codes may be used by a relock |

At lock the controller writes CODEn of the ratio with the band, the lock window's mean fine code rounded, the
pump code and valid set. This store overrides a bus write to the same CODEn in the same cycle, while a write to
another CODEn in that cycle lands. A write with valid set presets the codes for a relock, as the driver's
`slotune_preset_relock` does.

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
| 3 | `SLOTUNE_ERR_BUS` | bus_error is high on a rising ref_clk edge, or a STATUS read during a cold start or relock shows STATUS[8] |
| 4 | `SLOTUNE_ERR_REGISTER` | `slotune_read` of an address above 6, or `slotune_write` to STATUS or an address above 6 (the raw calls are not checked) |
| 5 | `SLOTUNE_ERR_RATIO` | `slotune_cold_start`, `slotune_relock` or `slotune_preset_relock` with N other than 12, 14, 16 or 18 |
| 6 | `SLOTUNE_ERR_CODES` | `slotune_relock` reads CODEn of the ratio with valid clear (the relock is then not written), or CODEn read after lock has valid clear |
| 7 | `SLOTUNE_ERR_QUEUE` | a call finds 32 operations queued, or `slotune_scenario` is given an unknown scenario |

## Specification rows

<!-- rows: generated -->

## Crossings

<!-- crossings: generated -->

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
| Controller | not measured | | its figure comes with its OpenROAD flow, which has not been run |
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
| Logic | 0.5 mW | not measured |
| Total | 9 mW | 3.509 mW without the logic |

The fine decoder has no line of its own in the budget. With the logic's 0.5 mW budget in place of its figure,
the IP would draw about 4.0 mW at 4 GHz, a quarter of the 16 mW that the specification allows at the typical
corner.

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
