* Model bench: ring at stepped codes and control voltages
{PREAMBLE}
.include "{ROOT}/spice/ring.sp"
* A 1 GOhm shunt on every node, since a fit at ff stopped with a time step too small at vp while the ring
* held a fine code, and its current moves no reading
.options method=trap rshunt=1e9
.param stop={STOP} vp_start={VP_START}

* Supplies
vdd_ring vdd_ring 0 {vdd}
vdd_load vdd_load 0 {vdd}
vsupply vdd 0 {vdd}

* Filter on vp, as in the loop
* The varactors couple the ring's common-mode harmonics into vp, and vp's own impedance at those frequencies
* moves the ring's frequency by about 0.2% at tt, so vp is never held through a low impedance while the ring is
* measured. The idle pump is left out, since it doubles the run time: its leakage moves only the level at which
* the filter holds vp, from which the bench moves every reading, and its output capacitance moves the ring by
* under 0.01%.
xfilter vp vdd 0 prop_filter

* Control voltage
* A current into the filter moves vp, as the pump does in the loop
ivp 0 vp pwl({VP_CURRENT})

* Band and fine lines through their drivers' resistance
{LINES}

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
rusage time
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(n1) v(vp)
.endc
.end
