* Slotune detector bench, PFD, pump and sampler in lock at N = 16
{PREAMBLE}

* A 10 GOhm shunt on every node keeps the latches' floating nodes defined
.options method=trap rshunt=1e10

* Ring fitted at this corner, and the run's timing
.param period=4n ratio=16 first_edge={FIRST_EDGE} enable_rise={first_edge-{ENABLE_LEAD}}
.param ring_gain={RING_GAIN} vp_start={vdd/2} pump_code={PUMP_CODE}
.param edge_sharpness=50 mean_time=2n fb_align={FB_ALIGN}
.func bit(code, index) {floor(code/2**index) - 2*floor(code/2**(index+1))}

* Static input, driven through a resistor
.subckt tie out level=0
vtie source 0 {level}
rtie source out {100*rscale}
.ends

* Supply
vdd vdd 0 {vdd}

* Reference, 250 MHz with 50 ps edges through 50 Ohm
vref ref_src 0 pulse(0 {vdd} {first_edge-25p} 50p 50p {period/2-50p} {period})
rref ref_src ref_in {50*rscale}
xref ref_in ref_clk vdd 0 ref_buf

* Detector enable, raised a nanosecond before the first compared edge
venable enable_src 0 pwl(0 0 {enable_rise} 0 {enable_rise+20p} {vdd})
renable enable_src enable_in {100*rscale}
xenable enable_in enable vdd 0 bridge_buf

* Pump code of the fitted band
xtie_code0 code0 tie level={vdd*bit(pump_code, 0)}
xtie_code1 code1 tie level={vdd*bit(pump_code, 1)}
xtie_code2 code2 tie level={vdd*bit(pump_code, 2)}
xtie_code3 code3 tie level={vdd*bit(pump_code, 3)}

* Detector, pump, bias, filter and sampler
xpfd ref_clk fb enable up dn vdd 0 pfd
xbias ibias ibias_p vdd 0 bias
rbias_p ibias_p 0 {100*rscale}
xpump up dn code0 code1 code2 code3 ibias pump_out vdd 0 pump
vsense pump_out vp 0
xfilter vp vdd 0 prop_filter
xsampler ref_clk fb early vdd 0 sampler
xearly early early_logic vdd 0 bridge_buf

* Varactors of the ring, fitted at this corner with the corner's oxide, so without cscale
cvaractor vp 0 {C_VARACTOR}

* Phase step of one decision, in ps
{DECISIONS}

* Ring phase
* The node lag holds the feedback edge's delay in ns (1 V a nanosecond). The proportional path moves it
* with the ring's gain on vp less vp's running mean, because the integral path holds the fine code where it
* cancels vp's mean offset. Each of the sampler's decisions moves it by the decision step over a cycle.
* Both 1 F capacitors hold states of the model, not parts of the circuit, so they carry no cscale.
blag 0 lag i=1e9*(ring_gain*(v(vp_mean)-v(vp)) + v(decision_step)*1e-12/period*(2*v(early)/vdd-1))
clag lag 0 1
bmean 0 vp_mean i=(v(vp)-v(vp_mean))/mean_time
cmean vp_mean 0 1

* Feedback, divided down from the ring's phase, through a kit buffer so the detector sees a real edge
bfb fb_src 0 v=vdd/2*(1+tanh(edge_sharpness*sin(2*pi*(time-v(lag)*1e-9-first_edge-fb_align)/period)))
rfb fb_src fb_in {50*rscale}
xfb fb_in fb vdd 0 bridge_buf

* Short steps after the supply's and enable's rise, around the reference edges and while the latch
* regenerates
{WINDOWS}

* Start from zero with vp at its divider value, because the kit's flip-flops have no DC operating point below
* about 0 C
.ic v(vp)={vp_start} v(vp_mean)={vp_start} v(lag)=0

.control
set num_threads=1
tran 1p {STOP} 0 {MAX_STEP} uic
rusage everything
set wr_singlescale
set wr_vecnames
wrdata {OUTPUT} ref_clk fb vp early lag i(vsense)
.endc
.end
