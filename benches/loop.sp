* Slotune whole transistor loop at 4 GHz
{PREAMBLE}
.include "{ROOT}/spice/ring.sp"

* A 10 GOhm shunt on every node lets the operating point of the held dividers and latches solve
.options method=trap rshunt=1e10 klu

* Preset codes and timing
.param band={BAND} fine={FINE} pump_code={PUMP_CODE} ratio_code={RATIO_CODE}
.param first_edge={FIRST_EDGE} reset_end={first_edge+1n}
.func bit(code, index) {floor(code/2**index) - 2*floor(code/2**(index+1))}

* Static input, driven through a resistor
.subckt tie out level=0
vtie source 0 {level}
rtie source out {100*rscale}
.ends

* Supplies
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* Reference, 250 MHz with 50 ps edges
* Its edges after the one on which the controller closes the loop are placed at a pause of the run, from where
* fb first falls after the release, so that the first feedback edge lands the planned time after its reference
* edge.
{REFERENCE}
rref ref_src ref_in {50*rscale}

* Reset
vreset reset_src 0 pwl(0 0 {reset_end} 0 {reset_end+20p} {vdd})
rreset reset_src rst_n {100*rscale}

* Driver settings, a preset relock with the codes above
xtie_scenario1 set_scenario1 tie level=0
xtie_scenario0 set_scenario0 tie level=0
xtie_ratio1 set_ratio1 tie level={vdd*bit(ratio_code, 1)}
xtie_ratio0 set_ratio0 tie level={vdd*bit(ratio_code, 0)}
xtie_preset set_preset tie level={vdd}
xtie_pump3 set_pump3 tie level={vdd*bit(pump_code, 3)}
xtie_pump2 set_pump2 tie level={vdd*bit(pump_code, 2)}
xtie_pump1 set_pump1 tie level={vdd*bit(pump_code, 1)}
xtie_pump0 set_pump0 tie level={vdd*bit(pump_code, 0)}
xtie_fine5 set_fine5 tie level={vdd*bit(fine, 5)}
xtie_fine4 set_fine4 tie level={vdd*bit(fine, 4)}
xtie_fine3 set_fine3 tie level={vdd*bit(fine, 3)}
xtie_fine2 set_fine2 tie level={vdd*bit(fine, 2)}
xtie_fine1 set_fine1 tie level={vdd*bit(fine, 1)}
xtie_fine0 set_fine0 tie level={vdd*bit(fine, 0)}
xtie_band7 set_band7 tie level={vdd*bit(band, 7)}
xtie_band6 set_band6 tie level={vdd*bit(band, 6)}
xtie_band5 set_band5 tie level={vdd*bit(band, 5)}
xtie_band4 set_band4 tie level={vdd*bit(band, 4)}
xtie_band3 set_band3 tie level={vdd*bit(band, 3)}
xtie_band2 set_band2 tie level={vdd*bit(band, 2)}
xtie_band1 set_band1 tie level={vdd*bit(band, 1)}
xtie_band0 set_band0 tie level={vdd*bit(band, 0)}

* Controller and driver in d_cosim
.model logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p)
.model controller d_cosim simulation="{COSIM}" delay=1p
xin_clk ref_clk clk_in vdd_logic 0 bridge_buf
xin_rst rst_n rst_in vdd_logic 0 bridge_buf
xin_fb fb fb_in vdd_logic 0 bridge_buf
xin_early early early_in vdd_logic 0 bridge_buf
ain [clk_in rst_in fb_in early_in] [clk_d rst_d fb_d early_d] logic_in
aset [set_scenario1 set_scenario0 set_ratio1 set_ratio0 set_preset set_pump3 set_pump2 set_pump1 set_pump0
+ set_fine5 set_fine4 set_fine3 set_fine2 set_fine1 set_fine0 set_band7 set_band6 set_band5 set_band4
+ set_band3 set_band2 set_band1 set_band0]
+ [scenario1_d scenario0_d ratio1_d ratio0_d preset_d preset_pump3_d preset_pump2_d preset_pump1_d preset_pump0_d
+ preset_fine5_d preset_fine4_d preset_fine3_d preset_fine2_d preset_fine1_d preset_fine0_d
+ preset_band7_d preset_band6_d preset_band5_d preset_band4_d preset_band3_d preset_band2_d preset_band1_d
+ preset_band0_d] logic_in
actrl [clk_d rst_d fb_d early_d scenario1_d scenario0_d ratio1_d ratio0_d preset_d preset_pump3_d preset_pump2_d preset_pump1_d
+ preset_pump0_d preset_fine5_d preset_fine4_d preset_fine3_d preset_fine2_d preset_fine1_d preset_fine0_d
+ preset_band7_d preset_band6_d preset_band5_d preset_band4_d preset_band3_d preset_band2_d preset_band1_d
+ preset_band0_d]
+ [band7_d band6_d band5_d band4_d band3_d band2_d band1_d band0_d fine5_d fine4_d fine3_d fine2_d fine1_d
+ fine0_d code3_d code2_d code1_d code0_d m1_d m0_d enable_d restart_d lock_d fail_d busy_d marker_d done_d
+ error2_d error1_d error0_d] controller

* Controller outputs to the blocks
aout [band7_d band6_d band5_d band4_d band3_d band2_d band1_d band0_d fine5_d fine4_d fine3_d fine2_d
+ fine1_d fine0_d code3_d code2_d code1_d code0_d m1_d m0_d enable_d restart_d]
+ [band7_out band6_out band5_out band4_out band3_out band2_out band1_out band0_out fine5_out fine4_out
+ fine3_out fine2_out fine1_out fine0_out code3_out code2_out code1_out code0_out m1_out m0_out enable_out
+ restart_out] logic_out
xout_band7 band7_out band7 vdd_logic 0 bridge_buf
xout_band6 band6_out band6 vdd_logic 0 bridge_buf
xout_band5 band5_out band5 vdd_logic 0 bridge_buf
xout_band4 band4_out band4 vdd_logic 0 bridge_buf
xout_band3 band3_out band3 vdd_logic 0 bridge_buf
xout_band2 band2_out band2 vdd_logic 0 bridge_buf
xout_band1 band1_out band1 vdd_logic 0 bridge_buf
xout_band0 band0_out band0 vdd_logic 0 bridge_buf
xout_fine5 fine5_out fine5 vdd_logic 0 bridge_buf
xout_fine4 fine4_out fine4 vdd_logic 0 bridge_buf
xout_fine3 fine3_out fine3 vdd_logic 0 bridge_buf
xout_fine2 fine2_out fine2 vdd_logic 0 bridge_buf
xout_fine1 fine1_out fine1 vdd_logic 0 bridge_buf
xout_fine0 fine0_out fine0 vdd_logic 0 bridge_buf
xout_code3 code3_out code3 vdd_logic 0 bridge_buf
xout_code2 code2_out code2 vdd_logic 0 bridge_buf
xout_code1 code1_out code1 vdd_logic 0 bridge_buf
xout_code0 code0_out code0 vdd_logic 0 bridge_buf
xout_m1 m1_out m1 vdd_logic 0 bridge_buf
xout_m0 m0_out m0 vdd_logic 0 bridge_buf
xout_enable enable_out enable vdd_logic 0 bridge_buf
xout_restart restart_out restart vdd_logic 0 bridge_buf

* Gear marker
* The driver shows on its marker whether the controller is at the settling or tracking gear, which the bench
* reads for settling; it reaches no block.
agear [marker_d] [gear] logic_out

* Blocks
xref ref_in ref_clk vdd 0 ref_buf
xdecoder fine0 fine1 fine2 fine3 fine4 fine5 ref_clk c0 c1 c2 c3 w0 w1 w2 w3 r0 r1 r2 r3 s0 s1 s2 vdd 0 fine_decoder
xring vp band0 band1 band2 band3 band4 band5 band6 band7 c0 c1 c2 c3 w0 w1 w2 w3 r0 r1 r2 r3 s0 s1 s2 n1 n2 n3 vdd 0 ring
xout n2 clk_out vdd 0 out_buf
cspine clk_out 0 {50f*cscale}
xdiv2 n3 restart clk_half clk_half_b vdd 0 div2
xdivm clk_half m0 m1 restart fb vdd 0 divm
xpfd ref_clk fb enable up dn vdd 0 pfd
xbias ibias ibias_p vdd 0 bias
rbias_p ibias_p 0 {100*rscale}
xpump up dn code0 code1 code2 code3 ibias pump_out vdd 0 pump
* A zero-volt probe reads the pump's output current into vp for the ten-cycle run's charge
vcharge pump_out vp 0
xfilter vp vdd 0 prop_filter
xsampler ref_clk fb early vdd 0 sampler
.ic v(n1)=0 v(n2)={vdd}

* Short steps through the start-up and around the reference edges, longer between them
{WINDOWS}

.control
* XSPICE drops trtol to 1 whenever a deck holds an A device, which shortens the steps of every analog
* block. The logic's edges are events, so the usual value of 7 is kept.
set xtrtol=7
stop when time > {PAUSE}
tran 1p {STOP} 0 {MAX_STEP}
{PLACE}
set wr_singlescale
set wr_vecnames
* The bench reads the run at each later pause and ends it once the loop has settled, or at the end of a run
* placed to its end
echo SYNC
.endc
.end
