* Behavioural loop blocks

* Shared bridges
.model to_logic adc_bridge (in_low={vsupply/2} in_high={vsupply/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge (out_low=0 out_high={vsupply} out_undef={vsupply/2} input_load=1f
+ t_rise=1p t_fall=1p)
.model flop d_dff (clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model toggle d_tff (clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model invert d_inverter (rise_delay=1p fall_delay=1p)
.model gate_or d_or (rise_delay=1p fall_delay=1p)
.model one d_pullup (load=1f)
.model zero d_pulldown (load=1f)

* Reference buffer
.subckt ref_buf_model ref_in ref_clk vdd vss
ain [ref_in] [ref_d] to_logic
aout [ref_d] [ref_clk] to_analog
.ends

* Divide by two
* Restart sets q, so its first rising edge comes two input periods after restart falls.
.subckt div2_model clk restart q qb vdd vss
ain [clk restart] [clk_d restart_d] to_logic
aq clk_d_one clk_d restart_d NULL q_d qb_d toggle
ahigh clk_d_one one
aout [q_d qb_d] [q qb] to_analog
.ends

* Divide by eight
* Only M = 8 is modelled, so m1 and m0 are not read. fb is the inverted counter MSB, which is
* high for four input periods and first rises eight input periods after restart falls.
.subckt divm_model clk_half m0 m1 restart fb vdd vss
ain [clk_half restart] [clk_d restart_d] to_logic
ahigh count_one one
abit0 count_one clk_d NULL restart_d bit0 bit0_b toggle
abit1 count_one bit0_b NULL restart_d bit1 bit1_b toggle
abit2 count_one bit1_b NULL restart_d bit2 bit2_b toggle
aout [bit2_b] [fb] to_analog
.ends

* Phase frequency detector
* The reset path holds 20 ps so that up and dn overlap as in a kit flip-flop PFD.
.subckt pfd_model ref fb enable up dn vdd vss
.model reset_and d_and (rise_delay=20p fall_delay=1p)
ain [ref fb enable] [ref_d fb_d enable_d] to_logic
ahigh data_one one
aup data_one ref_d NULL clear up_d up_b flop
adn data_one fb_d NULL clear dn_d dn_b flop
aboth [up_d dn_d] both reset_and
aoff enable_d enable_b invert
aclear [both enable_b] clear gate_or
aout [up_d dn_d] [up dn] to_analog
.ends

* Ideal pump
.subckt pump_model up dn vp vdd vss
gpump vss vp up dn {pump_current/vsupply}
.ends

* Proportional filter
.subckt prop_filter_model vp vdd vss
rtop vdd vp {12k*rscale}
rbottom vp vss {12k*rscale}
cripple vp vss {250f*cscale}
.ends

* Bang-bang sampler
.subckt sampler_model clk d early vdd vss
ain [clk d] [clk_d d_d] to_logic
adecide d_d clk_d NULL NULL decided decided_b flop
aclock_b clk_d clk_b invert
aretime decided clk_b NULL NULL early_d early_b flop
aout [early_d] [early] to_analog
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
ain [fine0 fine1 fine2 fine3 fine4 fine5 clk] [f0 f1 f2 f3 f4 f5 clk_rise] to_logic
aclock_b clk_rise clk_d invert
ac0 [f4 f5] c0_next column_0
ac1 [f4 f5] c1_next column_1
ac2 [f4 f5] c2_next column_2
ar0 [f2 f3 f4] r0_next row_0
ar1 [f2 f3 f4] r1_next row_1
ar2 [f2 f3 f4] r2_next row_2
ar3 [f2 f3 f4] r3_next row_3
as0 [f0 f1] s0_next single_0
as1 [f0 f1] s1_next single_1
as2 [f0 f1] s2_next single_2
alc0 c0_next clk_d NULL NULL c0_d c0_b flop
alc1 c1_next clk_d NULL NULL c1_d c1_b flop
alc2 c2_next clk_d NULL NULL c2_d c2_b flop
alr0 r0_next clk_d NULL NULL r0_d r0_b flop
alr1 r1_next clk_d NULL NULL r1_d r1_b flop
alr2 r2_next clk_d NULL NULL r2_d r2_b flop
alr3 r3_next clk_d NULL NULL r3_d r3_b flop
als0 s0_next clk_d NULL NULL s0_d s0_b flop
als1 s1_next clk_d NULL NULL s1_d s1_b flop
als2 s2_next clk_d NULL NULL s2_d s2_b flop
alow c3_d zero
ahigh w0_d one
aout [c0_d c1_d c2_d c3_d w0_d c0_d c1_d c2_d r0_d r1_d r2_d r3_d s0_d s1_d s2_d]
+ [c0 c1 c2 c3 w0 w1 w2 w3 r0 r1 r2 r3 s0 s1 s2] to_analog
.ends
