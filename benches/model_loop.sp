* Slotune model loop
.include "{ROOT}/model/ring_model.sp"
.include "{ROOT}/benches/model_loop_blocks.sp"
.options method=trap

* Corner and fitted values
.param vsupply={VDD} rscale={RSCALE} cscale={CSCALE}
.param f_target={F_TARGET} phase0=0
.param r_top={R_TOP} r_bottom={R_BOTTOM} cp_total={CP_TOTAL}
.param pfd_ref_delay={PFD_REF_DELAY} pfd_fb_delay={PFD_FB_DELAY}
.param sampler_clk_delay={SAMPLER_CLK_DELAY} sampler_d_delay={SAMPLER_D_DELAY}

* Scenario and ring movement
* shift_base scales the whole ring table, and shift_step is added while the driver's marker is high.
.param scenario={SCENARIO} ratio_code={RATIO_CODE} shift_base={SHIFT_BASE} shift_step={SHIFT_STEP}
.param preset={PRESET} preset_band={PRESET_BAND} preset_fine={PRESET_FINE} preset_pump={PRESET_PUMP}
.param tref=4n first_edge=1n reset_end={first_edge+tref+1n}
.func bit(code, index) {floor(code/2**index) - 2*floor(code/2**(index+1))}

* Supplies
vdd vdd 0 {vsupply}
vss vss 0 0

* Reference, 250 MHz with 20 ps edges
{REFERENCE}
xref ref_in ref_clk vdd vss ref_buf_model

* Reset, scenario and preset pins
vreset rst_a 0 pwl(0 0 {reset_end} 0 {reset_end+20p} {vsupply})
vscenario1 scenario1_a 0 {vsupply*bit(scenario, 1)}
vscenario0 scenario0_a 0 {vsupply*bit(scenario, 0)}
vratio1 ratio1_a 0 {vsupply*bit(ratio_code, 1)}
vratio0 ratio0_a 0 {vsupply*bit(ratio_code, 0)}
apins [rst_a scenario1_a scenario0_a ratio1_a ratio0_a] [rst_n scenario1 scenario0 ratio1 ratio0] model_in
vpreset preset_a 0 {vsupply*preset}
vpreset_pump3 preset_pump3_a 0 {vsupply*bit(preset_pump, 3)}
vpreset_pump2 preset_pump2_a 0 {vsupply*bit(preset_pump, 2)}
vpreset_pump1 preset_pump1_a 0 {vsupply*bit(preset_pump, 1)}
vpreset_pump0 preset_pump0_a 0 {vsupply*bit(preset_pump, 0)}
vpreset_fine5 preset_fine5_a 0 {vsupply*bit(preset_fine, 5)}
vpreset_fine4 preset_fine4_a 0 {vsupply*bit(preset_fine, 4)}
vpreset_fine3 preset_fine3_a 0 {vsupply*bit(preset_fine, 3)}
vpreset_fine2 preset_fine2_a 0 {vsupply*bit(preset_fine, 2)}
vpreset_fine1 preset_fine1_a 0 {vsupply*bit(preset_fine, 1)}
vpreset_fine0 preset_fine0_a 0 {vsupply*bit(preset_fine, 0)}
vpreset_band7 preset_band7_a 0 {vsupply*bit(preset_band, 7)}
vpreset_band6 preset_band6_a 0 {vsupply*bit(preset_band, 6)}
vpreset_band5 preset_band5_a 0 {vsupply*bit(preset_band, 5)}
vpreset_band4 preset_band4_a 0 {vsupply*bit(preset_band, 4)}
vpreset_band3 preset_band3_a 0 {vsupply*bit(preset_band, 3)}
vpreset_band2 preset_band2_a 0 {vsupply*bit(preset_band, 2)}
vpreset_band1 preset_band1_a 0 {vsupply*bit(preset_band, 1)}
vpreset_band0 preset_band0_a 0 {vsupply*bit(preset_band, 0)}
apreset [preset_a preset_pump3_a preset_pump2_a preset_pump1_a preset_pump0_a
+ preset_fine5_a preset_fine4_a preset_fine3_a preset_fine2_a preset_fine1_a preset_fine0_a
+ preset_band7_a preset_band6_a preset_band5_a preset_band4_a preset_band3_a preset_band2_a preset_band1_a
+ preset_band0_a]
+ [preset preset_pump3 preset_pump2 preset_pump1 preset_pump0 preset_fine5 preset_fine4 preset_fine3 preset_fine2
+ preset_fine1 preset_fine0 preset_band7 preset_band6 preset_band5 preset_band4 preset_band3 preset_band2
+ preset_band1 preset_band0] model_in

* Controller with its driver
* The outputs follow the clock by 50 ps, the kit DFFHQNx1's clock-to-output delay at tt with a light load.
* With 1 ps, pfd_en rose before the reference edge that releases restart reached the PFD, which then
* pumped up for a whole cycle. The preset inputs read 0 except in the preset relock of the phase step.
.model controller d_cosim simulation="{COSIM}" delay=50p
actrl [ref_clk rst_n fb early scenario1 scenario0 ratio1 ratio0
+ preset preset_pump3 preset_pump2 preset_pump1 preset_pump0 preset_fine5 preset_fine4 preset_fine3 preset_fine2
+ preset_fine1 preset_fine0 preset_band7 preset_band6 preset_band5 preset_band4 preset_band3 preset_band2
+ preset_band1 preset_band0]
+ [band7 band6 band5 band4 band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0
+ pump3 pump2 pump1 pump0 m1 m0 pfd_en restart lock fail busy marker done error2 error1 error0] controller

* Ring
aband [band0 band1 band2 band3 band4 band5 band6 band7]
+ [band0_a band1_a band2_a band3_a band4_a band5_a band6_a band7_a] model_out
xdecoder fine0 fine1 fine2 fine3 fine4 fine5 ref_clk c0 c1 c2 c3 w0 w1 w2 w3 r0 r1 r2 r3 s0 s1 s2 vdd vss
+ fine_decoder_model
amarker [marker] [marker_a] model_out
bshift shift vss v={shift_base + shift_step*v(marker_a)/vsupply}
xring vp band0_a band1_a band2_a band3_a band4_a band5_a band6_a band7_a c0 c1 c2 c3 w0 w1 w2 w3
+ r0 r1 r2 r3 s0 s1 s2 n1 n2 n3 shift vdd vss ring_model f0={f_target} phase0={phase0}

* Dividers
xdiv2 n3 restart clk_half vdd vss div2_model
xdivm clk_half m0 m1 restart fb vdd vss divm_model

* Detector, pump and filter
xpfd ref_clk fb pfd_en up dn pfd_model ref_delay={pfd_ref_delay} fb_delay={pfd_fb_delay}
xsampler ref_clk fb early sampler_model clk_delay={sampler_clk_delay} d_delay={sampler_d_delay}
xpump up dn pump0 pump1 pump2 pump3 vp vdd vss pump_model
xfilter vp vdd vss filter_model r_top={r_top} r_bottom={r_bottom} cp={cp_total}

.control
tran {TSTEP} {STOP} 0 {MAXSTEP}
rusage time
eprvcd ref_clk fb early up dn band7 band6 band5 band4 band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0
+ pump3 pump2 pump1 pump0 m1 m0 pfd_en restart lock fail busy marker done error2 error1 error0 > events.vcd
linearize v(vp)
set wr_singlescale
set wr_vecnames
wrdata vp.txt v(vp)
.endc
.end
