# Jitter estimate

The integrated jitter of Slotune at 4 GHz (N = 16) is an estimate from simulated sensitivities and device
noise. ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter of a
noiseless transient run is never random jitter and is not used here. Instead, the ring's impulse sensitivity
function (ISF) comes from charge kicks in one transient, the device noise comes from `.noise` at frozen bias
points, and a Python loop model (`slotune/noise.py`) shapes each source by its transfer to the output and
integrates the phase noise from 10 kHz to 100 MHz. The estimate is `slotune/jitter.py`, whose
`estimate(corner, tables, folder)` the model bench calls at every corner with its measured tables. The jitter
row is judged at tt, and every corner's estimate also gives the rms phase error at the sampler, which sets
the top of the sampler's gain range in the loop model. `python3 -m slotune.jitter model_tables.json` runs it
alone on a tables file, in the signoff command-bench environment of the same corner.

## Ring

The ring runs at the band that the N = 16 search ends on, fine code 32 and vp at its divider value, loaded
by the output buffer (with 50 fF of spine) and the divider, as in the oscillator bench. The deck
`benches/ring_isf.sp` holds two copies of this ring. The first gets 42 triangular kicks of 5 fC (4 ps wide),
one node at a time in turn, 2 + 1/42 periods apart, so that each node's 14 kicks step through its cycle. The
second is never kicked. Because both copies share every time step, the edge times of the unkicked copy are
a reference whose numerical error cancels. The run steps at most 2 ps: at tt, 4 ps moved the ISF's rms and
mean and the jitter by 0.3% at most in half the CPU time, but with the pump's diode halved at ff it stopped
(Design failures, Detector bench and jitter estimate). A kick's phase shift is the mean edge displacement (all
six crossings of the three nodes) in the window after it, less that in the window before it, with one period
skipped after each kick while the swing recovers. Each node's shifts over its own phase are fitted with a
Fourier series to the fourth harmonic, which gives the ISF Γ(x) in rad/C and its rms and mean.

The deck `benches/ring_noise.sp` freezes the ring at 24 points spread over one cycle of the unkicked copy.
Each node is held by a DC source at its transient value, the loop is broken there, and `.noise` (sparse
solver, since KLU breaks `.noise`) gives the noise current into n1 from 10 kHz to 100 MHz, split into the
stage's NMOS, its PMOS and the rest of the node (band and fine switches, varactors, the next stage's gate).
Each part is fitted as a white level plus a flicker part over f. The three stages are the same cell, so node
m's sources at its own phase x are taken as those of n1 at x. Every node of this deck is shunted with 1 GΩ
(`rshunt`). Without the shunt the frozen ring has no operating point at ff (−40 °C), where the inner nodes of
the fine capacitors leave the matrix singular and each point fails after about 50 CPU-seconds. The shunt's
noise lies seven decades under a node's, and at tt the estimate is the same with it.

The ring's free-running phase noise follows the ISF model of a cyclostationary source:

| Part | Term |
|---|---|
| White | S_φ(f) = Σ mean(Γ(x)² · S_white(x)) / (2πf)² |
| Flicker | S_φ(f) = Σ mean(Γ(x) · √K_flicker(x))² / (f · (2πf)²) |

The sum runs over the three nodes and the three parts of each. White noise mixes down from every harmonic
of Γ, while flicker noise is slow and reaches the phase only through the mean of Γ times its modulated
amplitude.

## Pump, bias and filter

The deck `benches/pump_noise.sp` holds the filter alone and the pump with its bias at the N = 16 pump code,
each output held at vp0, and runs `.noise` three times: the filter, the pump with up and dn on, and the pump
with both off. The bias devices are separated from the pump's own by their per-device contributions. In lock
the pump conducts only during the reset overlap of each reference cycle, measured as the shortest up and dn
pulses at half supply in the model bench's PFD charge record (14.9 ps at tt). For an on-time share d of each
cycle, the white level is weighted by d and the flicker coefficient by d², because white noise keeps d of its
power when it is gated, while slow noise keeps d of its amplitude. The off state is weighted by 1 − d in the
same way. These currents and the filter's own noise enter vp, where R‖Cp (the measured R and Cp of the
tables) and Kv turn them into free-running phase: φ(f) = Kv · Z(f) · i(f) / (j f).

## Sampler and sigma-delta

Both follow from the loop model at the dither that the sampler sees, one fine LSB times the reference period
(1.89 ps at tt).

| Source | Free-running or input-referred spectrum | Transfer to the output |
|---|---|---|
| Sigma-delta on the fine LSB | edge time white with dither²/12 each reference cycle, times sinc⁴(fT) for the held frequency | 1/(1 + G) |
| Sampler decisions | decision noise of 2/3 (the part of ±1 that the uniform dither does not follow), referred to the input by the gain 2/dither | G_I/(1 + G) |

## Loop

G is the open-loop gain of `slotune/loopmodel.py` for N = 16 at the corner, with the measured Icp of the pump
code, R, Cp, Kv, the sampler's gain at the dither, the tracking gear F = 10 and the half-cycle decoder delay.
G_I is its integral part alone. Ring, sigma-delta and vp noise arise at the oscillator and see 1/(1 + G). The
sampler's noise enters with its decisions, so it passes the integral path's low-pass G_I/(1 + G), not the
whole N·G/(1 + G), since the pump's path does not see it. Each source's output S_φ is integrated from 10 kHz
to 100 MHz, and the rms jitter is √∫S_φ df / (2π · 4 GHz). Sources are taken as uncorrelated, so the total is their rms sum.

## Sampler's phase error

The sampler sees the feedback edge against a clean reference edge, so its phase error is the output phase in
seconds. σ (`sampler_sigma_ps`) is the rms sum of the random sources alone: the ring, the filter resistors,
the pump and its bias. The sigma-delta's dither and the decisions' own noise are left out, because they are
the loop's quantization, which the sampler's gain at the dither already stands for. Each source's S_φ is
integrated from 10 kHz to 125 MHz, half the reference frequency, since the sampler decides once a cycle.
The ring's noise that folds down from above that band is left out, which makes σ about 1% low and the top of
the gain range about 1% high. The sources that are not simulated (listed below) would add to σ, so they too
leave the top of the range high. σ depends on the loop's bandwidth, and the bandwidth on the sampler's gain,
so σ is taken in the loop at the gain of the dither alone.

## Results

The figures below come from the model bench on the schematic netlist with 0.15 fF wire loads, in the
clean-clone continuous-integration run of 45213d5. At tt (0.7 V, 27 °C) that run's tables were band 48, pump
code 6, Icp 173 µA, R 6.0 kΩ, Cp 129 fF and Kv 916 MHz/V. The plot `doc/plots/phase_noise_tt.png` is the one
that the model bench drew into its run folder at tt in the clean-clone continuous-integration run of 45213d5,
at the tracking gear F = 10 (0.5575 ps). The bench draws `phase_noise_CORNER.png` at every corner.

| Source | tt | ss | ff | Budget |
|---|---|---|---|---|
| Ring devices | 0.262 ps | 0.407 ps | 0.150 ps | 1.0 ps (ring above f_c) |
| Filter resistors | 0.153 ps | 0.261 ps | 0.082 ps | 0.8 ps (resistor and pump) |
| Pump | 0.205 ps | 0.303 ps | 0.187 ps | |
| Pump bias | 0.005 ps | 0.009 ps | 0.003 ps | |
| Sigma-delta dither | 0.418 ps | 0.501 ps | 0.365 ps | 0.8 ps (sampler and sigma-delta) |
| Sampler decisions | 0.048 ps | 0.058 ps | 0.037 ps | |
| Total (`jitter_ps`) | 0.558 ps | 0.762 ps | 0.446 ps | 4.5 ps, stretch 3.5 ps, at tt |
| Sampler's phase error σ (`sampler_sigma_ps`) | 0.368 ps | 0.574 ps | 0.256 ps | |

| Quantity | tt | ss | ff |
|---|---|---|---|
| Band, ring frequency at fine 32 | 48, 4.007 GHz | 11, 4.038 GHz | 141, 4.011 GHz |
| ISF rms, mean of the three nodes | 2.83 mrad/fC | 5.14 mrad/fC | 1.52 mrad/fC |
| ISF mean (dc) | 0.22 mrad/fC | 1.42 mrad/fC | 0.07 mrad/fC |
| Free-running ring at 1 MHz | −98.9 dBc/Hz | −95.2 dBc/Hz | −102.5 dBc/Hz |
| Ring's 1/f³ corner | 85 kHz | 46 kHz | 144 kHz |
| Pump on-time a cycle | 14.9 ps | 20.1 ps | 11.3 ps |
| Sigma-delta dither | 1.852 ps | 2.222 ps | 1.607 ps |
| CPU time (`noise_cpu_s`) | 219 s | 196 s | 183 s |

The CPU time counts the kick transient, at steps of at most 2 ps, the 24 frozen points and the pump's noise;
the bench does not print them apart. The whole model bench took 997, 1034 and 998 CPU-seconds at
tt, ss and ff in this run, on the 8 cores shared with the rest of continuous integration.

The kicks move an edge by up to 0.9 ps. In a trial run with a single kick, the settled crossings of the
kicked copy scattered by about ±6 fs around their mean displacement, and before the kick the two copies
agreed exactly. The fourth-order Fourier fit leaves 4 to 7% of the ISF's spread at the kicks.

## What is not modelled

- The reference source, the reference buffer, the dividers, the output buffer and the sampler's own device
  noise are not simulated, so the budget line for reference buffer, divider and sampler noise (0.8 ps) has no
  figure here.
- Supply noise is not included, since every supply in the decks is ideal.
- The sigma-delta's error is taken as white and uniform. A first-order modulator with a slowly moving input
  gives tones rather than a floor, so the real spectrum is spurs near the same power.
- The decisions' noise and the loop's transfers are taken at the sampler's gain at the dither alone. Random
  jitter moves the gain within the range that the loop model covers, and moves noise from the decisions into
  the loop's bandwidth.
- Flicker noise of a frozen point is treated as one stationary source modulated by the bias, and the three
  nodes share the noise of n1 at equal phase. The divider is left out of the frozen deck, since its dynamic
  latches have no operating point with the clock held between the rails.
- The pump's noise during its switching edges, and any correlation between sources, are not modelled.
- The estimate is made at N = 16 only, and its σ is applied at every ratio. The jitter row is judged at tt,
  as the specification asks.
