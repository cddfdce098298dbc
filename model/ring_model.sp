* Table ring model

* The tables are ring_period.tbl and ring_vp.tbl in the run folder, read by XSPICE table2d models. The period
* in ns is tabled at every fine cell count (x) and band code (y), and the frequency as a share of its value
* at the tables' hold point at every vp (x) and band code (y). Both are interpolated bilinearly.
.subckt ring_model vp band0 band1 band2 band3 band4 band5 band6 band7 c0 c1 c2 c3 w0 w1 w2 w3
+ r0 r1 r2 r3 s0 s1 s2 n1 n2 n3 shift vdd vss
+ params: f0=4e9 phase0=0

* Decode the band and fine lines
ndecode band0 band1 band2 band3 band4 band5 band6 band7 c0 c1 c2 c3 w0 w1 w2 w3 r0 r1 r2 r3 s0 s1 s2
+ band fine vdd vss ring_decoder
.model ring_decoder ring_decode

* Look up the period and the share that vp gives
aperiod %vd(fine vss) %vd(band vss) %vd(period vss) ring_period
.model ring_period table2d (order=2 file="ring_period.tbl")
ascale %vd(vp vss) %vd(band vss) %vd(scale vss) ring_vp
.model ring_vp table2d (order=2 file="ring_vp.tbl")

* Integrate the phase
nphase period scale shift n1 n2 n3 vdd vss ring_phase_table
.model ring_phase_table ring_table f0={f0} phase0={phase0}
.ends
