* Model bench: filter time constant with the ring running
{PREAMBLE}
.include "{ROOT}/spice/ring.sp"
.options method=trap
.param stop={STOP} vp_start={VP_START}

* Supplies
vdd_ring vdd_ring 0 {vdd}
vdd_load vdd_load 0 {vdd}
vsupply vdd 0 {vdd}

* Band and fine lines through their drivers' resistance
{LINES}

* Filter with the pump off, and a current step into vp
{IDLE_STAGES}
xbias ibias_n ibias_p vdd 0 bias
vbias_p ibias_p 0 dc {vdd/2}
xpump idle_up idle_dn code0 code1 code2 code3 ibias_n vp vdd 0 pump
vcode0 code0 0 dc {vdd}
vcode1 code1 0 dc {vdd}
vcode2 code2 0 dc {vdd}
vcode3 code3 0 dc {vdd}
xfilter vp vdd 0 prop_filter
istep 0 vp pwl({STEP_WAVE})

* Ring and its next stages
xring vp band0 band1 band2 band3 band4 band5 band6 band7 c0 c1 c2 c3 w0 w1 w2 w3 r0 r1 r2 r3 s0 s1 s2
+ n1 n2 n3 vdd_ring 0 ring
xout_buf n2 clk_out vdd_load 0 out_buf
cspine clk_out 0 {50f*cscale}
vrestart restart 0 0
xdiv2 n3 restart div_q div_qb vdd_load 0 div2

.ic v(n1)=0 v(n2)={vdd} v(vp)={vp_start}
.tran 1p {stop} 0 {MAXSTEP} uic
.save v(n1) v(vp)

.control
run
set wr_singlescale
set wr_vecnames
wrdata filter.txt v(n1) v(vp)
.endc
.end
