* Ring device noise at frozen points of its cycle
{PREAMBLE}
.include "{ROOT}/spice/ring.sp"
.options sparse

* Supplies
vdd_ring vdd_ring 0 {vdd}
vdd_load vdd_load 0 {vdd}
vvp vp 0 {VP}

* Band and fine lines through their drivers' resistance
{LINES}

* Ring with every node held at its voltage of the cycle, and a sense of each node's noise current in volts
* for each ampere, since .noise reads voltages only
xring vp band0 band1 band2 band3 band4 band5 band6 band7 c0 c1 c2 c3 w0 w1 w2 w3 r0 r1 r2 r3 s0 s1 s2
+ n1 n2 n3 vdd_ring 0 ring
vhold1 hold1 0 dc 0 ac 1
vsense1 n1 hold1 0
hsense1 sense1 0 vsense1 1
vhold2 hold2 0 dc 0 ac 1
vsense2 n2 hold2 0
hsense2 sense2 0 vsense2 1
vhold3 hold3 0 dc 0 ac 1
vsense3 n3 hold3 0
hsense3 sense3 0 vsense3 1

* Output buffer on n2. The divider on n3 is left out, since its dynamic latches have no operating point with
* their clock held between the rails, and its gate adds no noise current to a held node.
xout_buf n2 clk_out vdd_load 0 out_buf
cspine clk_out 0 {50f*cscale}

.control
set wr_vecnames
{POINTS}
.endc
.end
