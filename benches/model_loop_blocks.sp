* Model loop blocks

* Bridges and gates
.model model_in adc_bridge (in_low={vsupply/2} in_high={vsupply/2} rise_delay=1p fall_delay=1p)
.model model_out dac_bridge (out_low=0 out_high={vsupply} out_undef={vsupply/2} input_load=1f
+ t_rise=1p t_fall=1p)
.model model_flop d_dff (clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model model_toggle d_tff (clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model model_inverter d_inverter (rise_delay=1p fall_delay=1p)
.model model_or d_or (rise_delay=1p fall_delay=1p)
.model model_one d_pullup (load=1f)
.model model_zero d_pulldown (load=1f)

* Reference buffer
.subckt ref_buf_model ref_in ref_clk vdd vss
ain [ref_in] [ref_clk] model_in
.ends

* Divide by two
* restart sets q, so its first rising edge comes two ring periods after restart falls.
.subckt div2_model clk restart q vdd vss
ain [clk] [clk_d] model_in
ahigh toggle_one model_one
aq toggle_one clk_d restart NULL q q_b model_toggle
.ends

* Divide by M = 6 + m
* restart clears the count and sets fb, so fb next rises exactly M clk_half edges after the release
* and stays high for floor(M/2) of them. Each table is indexed by count[3:0] and m[1:0], first input as LSB.
.subckt divm_model clk_half m0 m1 restart fb vdd vss
.model next_0 d_lut (rise_delay=1p fall_delay=1p
+ table_values="1010100000000000101010000000000010101010000000001010101000000000")
.model next_1 d_lut (rise_delay=1p fall_delay=1p
+ table_values="0110000000000000011001000000000001100110000000000110011000000000")
.model next_2 d_lut (rise_delay=1p fall_delay=1p
+ table_values="0001100000000000000111000000000000011110000000000001111000000000")
.model next_3 d_lut (rise_delay=1p fall_delay=1p
+ table_values="0000000000000000000000000000000000000000000000000000000100000000")
.model next_fb d_lut (rise_delay=1p fall_delay=1p
+ table_values="1100011111111111110000111111111111100001111111111110000011111111")
acount0 next0 clk_half NULL restart count0 count0_b model_flop
acount1 next1 clk_half NULL restart count1 count1_b model_flop
acount2 next2 clk_half NULL restart count2 count2_b model_flop
acount3 next3 clk_half NULL restart count3 count3_b model_flop
afb fb_next clk_half restart NULL fb fb_b model_flop
anext0 [count0 count1 count2 count3 m0 m1] next0 next_0
anext1 [count0 count1 count2 count3 m0 m1] next1 next_1
anext2 [count0 count1 count2 count3 m0 m1] next2 next_2
anext3 [count0 count1 count2 count3 m0 m1] next3 next_3
anextfb [count0 count1 count2 count3 m0 m1] fb_next next_fb
.ends

* Phase frequency detector
* The input delays carry the measured offset, and the reset path holds reset_delay so that up and dn
* overlap as in the kit flip-flop PFD.
.subckt pfd_model ref fb enable up dn params: ref_delay=1p fb_delay=1p reset_delay=20p
.model ref_path d_buffer (rise_delay={ref_delay} fall_delay={ref_delay})
.model fb_path d_buffer (rise_delay={fb_delay} fall_delay={fb_delay})
.model reset_and d_and (rise_delay={reset_delay} fall_delay=1p)
aref ref ref_late ref_path
afb fb fb_late fb_path
ahigh data_one model_one
aup data_one ref_late NULL clear up up_b model_flop
adn data_one fb_late NULL clear dn dn_b model_flop
aboth [up dn] both reset_and
aoff enable enable_b model_inverter
aclear [both enable_b] clear model_or
.ends

* Bang-bang sampler
* The input delays carry the measured aperture offset. The decision is retimed on the falling clock
* edge, so early is settled before the controller reads it on the next rising edge.
.subckt sampler_model clk d early params: clk_delay=1p d_delay=1p
.model clk_path d_buffer (rise_delay={clk_delay} fall_delay={clk_delay})
.model d_path d_buffer (rise_delay={d_delay} fall_delay={d_delay})
aclk clk clk_late clk_path
ad d d_late d_path
adecide d_late clk_late NULL NULL decided decided_b model_flop
aclock_b clk clk_b model_inverter
aretime decided clk_b NULL NULL early early_b model_flop
.ends

* Fine line decoder
* Each line is a table over its inputs, first input as LSB, latched on the falling edge of clk.
.subckt fine_decoder_model fine0 fine1 fine2 fine3 fine4 fine5 clk c0 c1 c2 c3 w0 w1 w2 w3
+ r0 r1 r2 r3 s0 s1 s2 vdd vss
.model column_0 d_lut (rise_delay=1p fall_delay=1p table_values="0111")
.model column_1 d_lut (rise_delay=1p fall_delay=1p table_values="0011")
.model column_2 d_lut (rise_delay=1p fall_delay=1p table_values="0001")
.model row_0 d_lut (rise_delay=1p fall_delay=1p table_values="01111111")
.model row_1 d_lut (rise_delay=1p fall_delay=1p table_values="00111110")
.model row_2 d_lut (rise_delay=1p fall_delay=1p table_values="00011100")
.model row_3 d_lut (rise_delay=1p fall_delay=1p table_values="00001000")
.model single_0 d_lut (rise_delay=1p fall_delay=1p table_values="0111")
.model single_1 d_lut (rise_delay=1p fall_delay=1p table_values="0011")
.model single_2 d_lut (rise_delay=1p fall_delay=1p table_values="0001")
aclock_b clk clk_b model_inverter
ac0 [fine4 fine5] c0_next column_0
ac1 [fine4 fine5] c1_next column_1
ac2 [fine4 fine5] c2_next column_2
ar0 [fine2 fine3 fine4] r0_next row_0
ar1 [fine2 fine3 fine4] r1_next row_1
ar2 [fine2 fine3 fine4] r2_next row_2
ar3 [fine2 fine3 fine4] r3_next row_3
as0 [fine0 fine1] s0_next single_0
as1 [fine0 fine1] s1_next single_1
as2 [fine0 fine1] s2_next single_2
alc0 c0_next clk_b NULL NULL c0_d c0_b model_flop
alc1 c1_next clk_b NULL NULL c1_d c1_b model_flop
alc2 c2_next clk_b NULL NULL c2_d c2_b model_flop
alr0 r0_next clk_b NULL NULL r0_d r0_b model_flop
alr1 r1_next clk_b NULL NULL r1_d r1_b model_flop
alr2 r2_next clk_b NULL NULL r2_d r2_b model_flop
alr3 r3_next clk_b NULL NULL r3_d r3_b model_flop
als0 s0_next clk_b NULL NULL s0_d s0_b model_flop
als1 s1_next clk_b NULL NULL s1_d s1_b model_flop
als2 s2_next clk_b NULL NULL s2_d s2_b model_flop
alow c3_d model_zero
ahigh w0_d model_one
aout [c0_d c1_d c2_d c3_d w0_d c0_d c1_d c2_d r0_d r1_d r2_d r3_d s0_d s1_d s2_d]
+ [c0 c1 c2 c3 w0 w1 w2 w3 r0 r1 r2 r3 s0 s1 s2] model_out
.ends

* Charge pump
* pump_source.tbl and pump_sink.tbl in the run folder hold the current in uA at every vp (x) and pump code
* (y). The tables are in uA so that their output nodes stay far above the solver's voltage tolerance.
.subckt pump_model up dn code0 code1 code2 code3 vp vdd vss
aout [up dn code0 code1 code2 code3] [up_a dn_a code0_a code1_a code2_a code3_a] model_out
asource %vd(vp vss) %vd(code vss) %vd(source vss) pump_source
.model pump_source table2d (order=2 file="pump_source.tbl")
asink %vd(vp vss) %vd(code vss) %vd(sink vss) pump_sink
.model pump_sink table2d (order=2 file="pump_sink.tbl")
npump up_a dn_a code0_a code1_a code2_a code3_a code source sink vp vdd vss pump_switches
.model pump_switches pump_table
.ends

* Proportional filter
* A divider from the supplies with the measured Thevenin resistance and operating point, and the
* total capacitance on vp, varactors included.
.subckt filter_model vp vdd vss params: r_top=12k r_bottom=12k cp=200f
rtop vdd vp {r_top*rscale}
rbottom vp vss {r_bottom*rscale}
cp vp vss {cp*cscale}
.ends
