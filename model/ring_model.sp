* Table ring model

* The tables are ring_period.tbl and ring_gain.tbl in the run folder, read by XSPICE table2d models: the
* period in ns and the varactor gain as a share of the frequency per volt, at every fine cell count (x, 0 to
* 63) and band code (y, 0 to 255), interpolated bilinearly between them.
.subckt ring_model vp band0 band1 band2 band3 band4 band5 band6 band7 c0 c1 c2 c3 w0 w1 w2 w3
+ r0 r1 r2 r3 s0 s1 s2 n1 n2 n3 shift vdd vss
+ params: f0=4e9 phase0=0 vp0=0.35

* Decode the band and fine lines
ndecode band0 band1 band2 band3 band4 band5 band6 band7 c0 c1 c2 c3 w0 w1 w2 w3 r0 r1 r2 r3 s0 s1 s2
+ band fine vdd vss ring_decoder
.model ring_decoder ring_decode

* Look up the period and the varactor gain
aperiod %vd(fine vss) %vd(band vss) %vd(period vss) ring_period
.model ring_period table2d (order=2 file="ring_period.tbl")
again %vd(fine vss) %vd(band vss) %vd(gain vss) ring_gain
.model ring_gain table2d (order=2 file="ring_gain.tbl")

* Integrate the phase
nphase period gain vp shift n1 n2 n3 vdd vss ring_phase_table
.model ring_phase_table ring_table f0={f0} phase0={phase0} vp0={vp0}
.ends
