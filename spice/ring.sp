* Ring oscillator

.subckt ring vp band0 band1 band2 band3 band4 band5 band6 band7 c0 c1 c2 c3 w0 w1 w2 w3 r0 r1 r2 r3 s0 s1 s2 n1 n2 n3 vdd vss

* Inverters
xstage1 n3 n1 vdd vss ring_stage
xstage2 n1 n2 vdd vss ring_stage
xstage3 n2 n3 vdd vss ring_stage

* Varactors
xvar1 n1 vp vdd vss varactor
xvar2 n2 vp vdd vss varactor
xvar3 n3 vp vdd vss varactor

* Band banks, one a node
xband1_0 n1 band0 vdd vss band_cell weight=1
xband1_1 n1 band1 vdd vss band_cell weight=2
xband1_2 n1 band2 vdd vss band_cell weight=4
xband1_3 n1 band3 vdd vss band_cell weight=8
xband1_4 n1 band4 vdd vss band_cell weight=16
xband1_5 n1 band5 vdd vss band_cell weight=32
xband1_6 n1 band6 vdd vss band_cell weight=64
xband1_7 n1 band7 vdd vss band_cell weight=128
xband2_0 n2 band0 vdd vss band_cell weight=1
xband2_1 n2 band1 vdd vss band_cell weight=2
xband2_2 n2 band2 vdd vss band_cell weight=4
xband2_3 n2 band3 vdd vss band_cell weight=8
xband2_4 n2 band4 vdd vss band_cell weight=16
xband2_5 n2 band5 vdd vss band_cell weight=32
xband2_6 n2 band6 vdd vss band_cell weight=64
xband2_7 n2 band7 vdd vss band_cell weight=128
xband3_0 n3 band0 vdd vss band_cell weight=1
xband3_1 n3 band1 vdd vss band_cell weight=2
xband3_2 n3 band2 vdd vss band_cell weight=4
xband3_3 n3 band3 vdd vss band_cell weight=8
xband3_4 n3 band4 vdd vss band_cell weight=16
xband3_5 n3 band5 vdd vss band_cell weight=32
xband3_6 n3 band6 vdd vss band_cell weight=64
xband3_7 n3 band7 vdd vss band_cell weight=128

* Fine array on n1, column by column with the singles between
xfine0_0 n1 c0 w0 r0 vdd vss fine_odd
xfine0_1 n1 c0 w0 r1 vdd vss fine_odd
xfine0_2 n1 c0 w0 r2 vdd vss fine_odd
xfine0_3 n1 c0 w0 r3 vdd vss fine_odd
xsingle0 n1 s0 vdd vss vdd vss fine_single
xfine1_0 n1 c1 w1 r0 vdd vss fine_even
xfine1_1 n1 c1 w1 r1 vdd vss fine_even
xfine1_2 n1 c1 w1 r2 vdd vss fine_even
xfine1_3 n1 c1 w1 r3 vdd vss fine_even
xsingle1 n1 s1 vdd vss vdd vss fine_single
xfine2_0 n1 c2 w2 r0 vdd vss fine_odd
xfine2_1 n1 c2 w2 r1 vdd vss fine_odd
xfine2_2 n1 c2 w2 r2 vdd vss fine_odd
xfine2_3 n1 c2 w2 r3 vdd vss fine_odd
xsingle2 n1 s2 vdd vss vdd vss fine_single
xfine3_1 n1 c3 w3 r1 vdd vss fine_even
xfine3_2 n1 c3 w3 r2 vdd vss fine_even
xfine3_3 n1 c3 w3 r3 vdd vss fine_even
.ends
