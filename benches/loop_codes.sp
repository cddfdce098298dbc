* Slotune ring frequency at two fine codes
{PREAMBLE}
.include "{ROOT}/spice/ring.sp"
* A 10 GOhm shunt on every node, as in the loop deck, lets the operating point solve the fine cells' internal
* nodes at ff's band
.options method=trap rshunt=1e10

* Codes and timing
.param band={BAND} ratio_code={RATIO_CODE} dwell={DWELL} release={RELEASE}
.func bit(code, index) {floor(code/2**index) - 2*floor(code/2**(index+1))}

* Line levels of the first and second fine code
{LEVELS}

* Static input, driven through a resistor
.subckt tie out level=0
vtie source 0 {level}
rtie source out {100*rscale}
.ends

* Fine line stepped from the first code to the second
.subckt line out first=0 second=0
vline source 0 pwl(0 {vdd*first} {dwell} {vdd*first} {dwell+10p} {vdd*second})
rline source out {100*rscale}
.ends

* Supply
vdd vdd 0 {vdd}

* Band, ratio and fine lines
xtie_band0 band0 tie level={vdd*bit(band, 0)}
xtie_band1 band1 tie level={vdd*bit(band, 1)}
xtie_band2 band2 tie level={vdd*bit(band, 2)}
xtie_band3 band3 tie level={vdd*bit(band, 3)}
xtie_band4 band4 tie level={vdd*bit(band, 4)}
xtie_band5 band5 tie level={vdd*bit(band, 5)}
xtie_band6 band6 tie level={vdd*bit(band, 6)}
xtie_band7 band7 tie level={vdd*bit(band, 7)}
xtie_m0 m0 tie level={vdd*bit(ratio_code, 0)}
xtie_m1 m1 tie level={vdd*bit(ratio_code, 1)}
xline_c0 c0 line first={first_c0} second={second_c0}
xline_c1 c1 line first={first_c1} second={second_c1}
xline_c2 c2 line first={first_c2} second={second_c2}
xline_c3 c3 line first={first_c3} second={second_c3}
xline_w0 w0 line first={first_w0} second={second_w0}
xline_w1 w1 line first={first_w1} second={second_w1}
xline_w2 w2 line first={first_w2} second={second_w2}
xline_w3 w3 line first={first_w3} second={second_w3}
xline_r0 r0 line first={first_r0} second={second_r0}
xline_r1 r1 line first={first_r1} second={second_r1}
xline_r2 r2 line first={first_r2} second={second_r2}
xline_r3 r3 line first={first_r3} second={second_r3}
xline_s0 s0 line first={first_s0} second={second_s0}
xline_s1 s1 line first={first_s1} second={second_s1}
xline_s2 s2 line first={first_s2} second={second_s2}

* Ring with its loads, vp at its divider value, dividers held until both codes have been measured
vrestart restart 0 pwl(0 {vdd} {release} {vdd} {release+20p} 0)
xring vp band0 band1 band2 band3 band4 band5 band6 band7 c0 c1 c2 c3 w0 w1 w2 w3 r0 r1 r2 r3 s0 s1 s2 n1 n2 n3 vdd 0 ring
xout n2 clk_out vdd 0 out_buf
cspine clk_out 0 {50f*cscale}
xdiv2 n3 restart clk_half clk_half_b vdd 0 div2
xdivm clk_half m0 m1 restart fb vdd 0 divm
xfilter vp vdd 0 prop_filter
.ic v(n1)=0 v(n2)={vdd}

* Steps as in the loop: short in a window around each edge of a regular reference, longer between
{WINDOWS}

.control
tran 1p {STOP} 0 {MAX_STEP}
set wr_singlescale
set wr_vecnames
wrdata ring.txt n1 n3 fb restart
.endc
.end
