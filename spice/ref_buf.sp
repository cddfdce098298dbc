* Reference clock buffer
.subckt ref_buf ref_in ref_clk vdd vss

* Square up the reference
xsharpen vss vdd ref_in ref_clk_b INVx1_ASAP7_75t_R $ smallest kit input, turns a 50 ps edge into about 15 ps
xdrive vss vdd ref_clk_b ref_clk INVx3_ASAP7_75t_L $ low threshold keeps the rising edge near 16 ps into six inverters at ss

Cw_ref_clk_b ref_clk_b vss {cwire}
Cw_ref_clk ref_clk vss {cwire}
.ends
