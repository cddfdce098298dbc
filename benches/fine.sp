* Fine bank linearity

* Corner, cells and ring of this seed
.include corner.sp

* Band and fine code sources, reference clock and run length of this run
.include sources.sp

* Supplies
Vdd_ring vdd_ring 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}
Vdd_load vdd_load 0 {vdd}

* Control voltage at its divider value
xfilter vp vdd_ring 0 prop_filter

* Reference clock through its buffer
Rref ref_source ref_in {300*rscale}
xref_buf ref_in ref_clk vdd_logic 0 ref_buf

* Fine decoder
Rfine0 fine0_source fine0 {300*rscale}
Rfine1 fine1_source fine1 {300*rscale}
Rfine2 fine2_source fine2 {300*rscale}
Rfine3 fine3_source fine3 {300*rscale}
Rfine4 fine4_source fine4 {300*rscale}
Rfine5 fine5_source fine5 {300*rscale}
xdecoder fine0 fine1 fine2 fine3 fine4 fine5 ref_clk c0 c1 c2 c3 w0 w1 w2 w3 r0 r1 r2 r3 s0 s1 s2
+ vdd_logic 0 fine_decoder

* Ring
Rband0 band0_source band0 {300*rscale}
Rband1 band1_source band1 {300*rscale}
Rband2 band2_source band2 {300*rscale}
Rband3 band3_source band3 {300*rscale}
Rband4 band4_source band4 {300*rscale}
Rband5 band5_source band5 {300*rscale}
Rband6 band6_source band6 {300*rscale}
Rband7 band7_source band7 {300*rscale}
xring vp band0 band1 band2 band3 band4 band5 band6 band7 c0 c1 c2 c3 w0 w1 w2 w3 r0 r1 r2 r3 s0 s1 s2
+ n1 n2 n3 vdd_ring 0 ring

* Output buffer into the spine, and the divider
xout_buf n2 clk_out vdd_load 0 out_buf
Cspine clk_out 0 {50f*cscale}
Vrestart restart 0 0
xdiv2 n3 restart div_q div_qb vdd_load 0 div2

.save v(n1) v(ref_clk) v(c0) v(c1) v(c2) v(c3) v(w0) v(w1) v(w2) v(w3) v(r0) v(r1) v(r2) v(r3) v(s0) v(s1) v(s2)
.control
run
set wr_singlescale
set wr_vecnames
wrdata fine.txt v(n1) v(ref_clk) v(c0) v(c1) v(c2) v(c3) v(w0) v(w1) v(w2) v(w3) v(r0) v(r1) v(r2) v(r3) v(s0) v(s1) v(s2)
.endc
.end
