* Integrator logic with its bridges
.subckt integrator_logic ref_clk early rst_n preset0 preset1 preset2 preset3 preset4 preset5
+ gear0 gear1 gear2 gear3 fine0 fine1 fine2 fine3 fine4 fine5 vdd vss

* Buffer the analog inputs
xin_clk ref_clk clk_in vdd vss bridge_buf
xin_rst rst_n rst_in vdd vss bridge_buf
xin_early early early_in vdd vss bridge_buf
xin_p5 preset5 preset5_in vdd vss bridge_buf
xin_p4 preset4 preset4_in vdd vss bridge_buf
xin_p3 preset3 preset3_in vdd vss bridge_buf
xin_p2 preset2 preset2_in vdd vss bridge_buf
xin_p1 preset1 preset1_in vdd vss bridge_buf
xin_p0 preset0 preset0_in vdd vss bridge_buf
xin_g3 gear3 gear3_in vdd vss bridge_buf
xin_g2 gear2 gear2_in vdd vss bridge_buf
xin_g1 gear1 gear1_in vdd vss bridge_buf
xin_g0 gear0 gear0_in vdd vss bridge_buf

* Cross into the logic
* The first node of each vector is its MSB, so the order matches pins_in[12:0] and pins_out[5:0].
* The bridges and d_cosim default to 1 ns of delay, which would move the fine code by a quarter
* of a reference period, so every delay is set to 1 ps.
.model logic_in adc_bridge (in_low={vsupply/2} in_high={vsupply/2} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge (out_low=0 out_high={vsupply} out_undef={vsupply/2} input_load=1f t_rise=1p t_fall=1p)
.model integrator d_cosim simulation="ivlng" sim_args=["integrator.vvp"] delay=1p
ain [clk_in rst_in early_in preset5_in preset4_in preset3_in preset2_in preset1_in preset0_in
+ gear3_in gear2_in gear1_in gear0_in]
+ [clk_d rst_d early_d preset5_d preset4_d preset3_d preset2_d preset1_d preset0_d
+ gear3_d gear2_d gear1_d gear0_d] logic_in
alogic [clk_d rst_d early_d preset5_d preset4_d preset3_d preset2_d preset1_d preset0_d
+ gear3_d gear2_d gear1_d gear0_d] [fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d] integrator
aout [fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d] [fine5_out fine4_out fine3_out fine2_out
+ fine1_out fine0_out] logic_out

* Buffer the analog outputs
xout_f5 fine5_out fine5 vdd vss bridge_buf
xout_f4 fine4_out fine4 vdd vss bridge_buf
xout_f3 fine3_out fine3 vdd vss bridge_buf
xout_f2 fine2_out fine2 vdd vss bridge_buf
xout_f1 fine1_out fine1 vdd vss bridge_buf
xout_f0 fine0_out fine0 vdd vss bridge_buf
.ends
