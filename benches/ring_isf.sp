* Ring impulse sensitivity from charge kicks
{PREAMBLE}
.include "{ROOT}/spice/ring.sp"
.options method=trap
.param vp_lock={VP}

* Supplies, shared by both rings
vdd_ring vdd_ring 0 {vdd}
vdd_load vdd_load 0 {vdd}

* Control voltage held at its lock value, so that a kick acts on the ring alone
vvp vp_source 0 {vp_lock}
rvp_kicked vp_source vp_kicked {300*rscale}
cvp_kicked vp_kicked 0 {150f*cscale}
rvp_reference vp_source vp_reference {300*rscale}
cvp_reference vp_reference 0 {150f*cscale}

* Band and fine lines through their drivers' resistance
{LINES}

* Kicked ring and its next stages
xkicked vp_kicked band0 band1 band2 band3 band4 band5 band6 band7 c0 c1 c2 c3 w0 w1 w2 w3 r0 r1 r2 r3 s0 s1 s2
+ n1 n2 n3 vdd_ring 0 ring
xout_kicked n2 clk_kicked vdd_load 0 out_buf
cspine_kicked clk_kicked 0 {50f*cscale}
vrestart restart 0 0
xdiv2_kicked n3 restart q_kicked qb_kicked vdd_load 0 div2

* Reference ring, a copy that is never kicked
xreference vp_reference band0 band1 band2 band3 band4 band5 band6 band7 c0 c1 c2 c3 w0 w1 w2 w3 r0 r1 r2 r3
+ s0 s1 s2 m1 m2 m3 vdd_ring 0 ring
xout_reference m2 clk_reference vdd_load 0 out_buf
cspine_reference clk_reference 0 {50f*cscale}
xdiv2_reference m3 restart q_reference qb_reference vdd_load 0 div2

* Charge kicks into the kicked ring's nodes
{KICKS}

.ic v(n1)=0 v(n2)={vdd} v(m1)=0 v(m2)={vdd}
.tran 1p {STOP} 0 {MAXSTEP} uic
.save v(n1) v(n2) v(n3) v(m1) v(m2) v(m3)

.control
run
set wr_singlescale
set wr_vecnames
wrdata isf.txt v(n1) v(n2) v(n3) v(m1) v(m2) v(m3)
.endc
.end
