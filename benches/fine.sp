* Fine bank linearity

* Corner, cells and ring of this seed
.include corner.sp

* Sources of vp, the band and the fine code, and run length of this run
.include sources.sp

* Supplies
Vdd_ring vdd_ring 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}
Vdd_load vdd_load 0 {vdd}

* Control voltage at its divider value, through 300 ohm or on the filter itself
.if (vp_filter == 1)
xfilter vp vdd_ring 0 prop_filter
.else
Rvp vp_source vp {300*rscale}
Cvp vp 0 {150f*cscale}
.endif

* Fine lines through 300 ohm from the decoded table, or from the decoder
.if (lines_driven == 1)
Rc0 c0_source c0 {300*rscale}
Rc1 c1_source c1 {300*rscale}
Rc2 c2_source c2 {300*rscale}
Rc3 c3_source c3 {300*rscale}
Rw0 w0_source w0 {300*rscale}
Rw1 w1_source w1 {300*rscale}
Rw2 w2_source w2 {300*rscale}
Rw3 w3_source w3 {300*rscale}
Rr0 r0_source r0 {300*rscale}
Rr1 r1_source r1 {300*rscale}
Rr2 r2_source r2 {300*rscale}
Rr3 r3_source r3 {300*rscale}
Rs0 s0_source s0 {300*rscale}
Rs1 s1_source s1 {300*rscale}
Rs2 s2_source s2 {300*rscale}
.else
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
.endif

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

.save v(n1) v(c0) v(c1) v(c2) v(c3) v(w0) v(w1) v(w2) v(w3) v(r0) v(r1) v(r2) v(r3) v(s0) v(s1) v(s2)
.control
run
set wr_singlescale
set wr_vecnames
wrdata fine.txt v(n1) v(c0) v(c1) v(c2) v(c3) v(w0) v(w1) v(w2) v(w3) v(r0) v(r1) v(r2) v(r3) v(s0) v(s1) v(s2)
.endc
.end
