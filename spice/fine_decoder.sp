* Fine code decoder
.subckt fine_decoder fine0 fine1 fine2 fine3 fine4 fine5 clk c0 c1 c2 c3 w0 w1 w2 w3 r0 r1 r2 r3 s0 s1 s2 vdd vss

* Invert the reference clock
* The logic moves the fine code on the rising reference edge, so the lines are written after the falling one.
Nclk_bn clk_b clk vss vss nmos_rvt l=20n nfin=2 $ drives the delay chain and the pulse gate
Nclk_bp clk_b clk vdd vdd pmos_rvt l=20n nfin=2 $ drives the delay chain and the pulse gate

* Write pulse after the falling clk edge
* Every line is a static latch opened by this pulse alone, so the lines change once, just after the
* edge. The fine code is steady from 2 ns before the edge to 2 ns after it, so the pulse width is not critical.
Ndelay1n delay1 clk_b vss vss nmos_rvt l=120n nfin=1 $ long and narrow for about 60 ps a stage
Ndelay1p delay1 clk_b vdd vdd pmos_rvt l=120n nfin=1 $ long and narrow for about 60 ps a stage
Ndelay2n delay2 delay1 vss vss nmos_rvt l=120n nfin=1 $ long and narrow for about 60 ps a stage
Ndelay2p delay2 delay1 vdd vdd pmos_rvt l=120n nfin=1 $ long and narrow for about 60 ps a stage
Ndelay3n delay3 delay2 vss vss nmos_rvt l=120n nfin=1 $ long and narrow for about 60 ps a stage
Ndelay3p delay3 delay2 vdd vdd pmos_rvt l=120n nfin=1 $ long and narrow for about 60 ps a stage
Npulse_bn1 pulse_b clk_b pulse_mid vss nmos_rvt l=20n nfin=4 $ stacked pair pulls 10 clock gates down
Npulse_bn2 pulse_mid delay3 vss vss nmos_rvt l=20n nfin=4 $ stacked pair pulls 10 clock gates down
Npulse_bp1 pulse_b clk_b vdd vdd pmos_rvt l=20n nfin=2 $ only ends the pulse, no hurry
Npulse_bp2 pulse_b delay3 vdd vdd pmos_rvt l=20n nfin=2 $ only ends the pulse, no hurry
Npulse_n pulse pulse_b vss vss nmos_rvt l=20n nfin=3 $ drives 10 clock gates of 2 fins
Npulse_p pulse pulse_b vdd vdd pmos_rvt l=20n nfin=4 $ drives 10 clock gates of 2 fins

* Complements of the row bits
Nfine2_bn fine2_b fine2 vss vss nmos_rvt l=20n nfin=2 $ feeds four gates of 2 fins
Nfine2_bp fine2_b fine2 vdd vdd pmos_rvt l=20n nfin=2 $ feeds four gates of 2 fins
Nfine3_bn fine3_b fine3 vss vss nmos_rvt l=20n nfin=2 $ feeds four gates of 2 fins
Nfine3_bp fine3_b fine3 vdd vdd pmos_rvt l=20n nfin=2 $ feeds four gates of 2 fins
Nfine4_bn fine4_b fine4 vss vss nmos_rvt l=20n nfin=2 $ feeds four gates of 2 fins
Nfine4_bp fine4_b fine4 vdd vdd pmos_rvt l=20n nfin=2 $ feeds four gates of 2 fins

* Column c0 and w1 = fine5 or fine4
Nc0_clkn hold_c0 pulse c0_down vss nmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Nc0_n5 c0_down fine5 vss vss nmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Nc0_n4 c0_down fine4 vss vss nmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Nc0_clkp hold_c0 pulse_b c0_up vdd pmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Nc0_p5 c0_up fine5 c0_mid vdd pmos_rvt l=20n nfin=3 $ three in series
Nc0_p4 c0_mid fine4 vdd vdd pmos_rvt l=20n nfin=3 $ three in series
Nc0_on c0 hold_c0 vss vss nmos_rvt l=20n nfin=2 $ four fine cells and wire
Nc0_op c0 hold_c0 vdd vdd pmos_rvt l=20n nfin=2 $ four fine cells and wire
Nw1_on w1 hold_c0 vss vss nmos_rvt l=20n nfin=2 $ four fine cells and wire
Nw1_op w1 hold_c0 vdd vdd pmos_rvt l=20n nfin=2 $ four fine cells and wire
Nc0_kn hold_c0 c0 vss vss nmos_rvt l=100n nfin=1 $ weak keeper, loses to the write stack
Nc0_kp hold_c0 c0 vdd vdd pmos_rvt l=100n nfin=1 $ weak keeper, loses to the write stack

* Column c1 and w2 = fine5
Nc1_clkn hold_c1 pulse c1_down vss nmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Nc1_n5 c1_down fine5 vss vss nmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Nc1_clkp hold_c1 pulse_b c1_up vdd pmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Nc1_p5 c1_up fine5 vdd vdd pmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Nc1_on c1 hold_c1 vss vss nmos_rvt l=20n nfin=2 $ four fine cells and wire
Nc1_op c1 hold_c1 vdd vdd pmos_rvt l=20n nfin=2 $ four fine cells and wire
Nw2_on w2 hold_c1 vss vss nmos_rvt l=20n nfin=2 $ four fine cells and wire
Nw2_op w2 hold_c1 vdd vdd pmos_rvt l=20n nfin=2 $ four fine cells and wire
Nc1_kn hold_c1 c1 vss vss nmos_rvt l=100n nfin=1 $ weak keeper, loses to the write stack
Nc1_kp hold_c1 c1 vdd vdd pmos_rvt l=100n nfin=1 $ weak keeper, loses to the write stack

* Column c2 and w3 = fine5 and fine4
Nc2_clkn hold_c2 pulse c2_down vss nmos_rvt l=20n nfin=3 $ three in series
Nc2_n5 c2_down fine5 c2_mid vss nmos_rvt l=20n nfin=3 $ three in series
Nc2_n4 c2_mid fine4 vss vss nmos_rvt l=20n nfin=3 $ three in series
Nc2_clkp hold_c2 pulse_b c2_up vdd pmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Nc2_p5 c2_up fine5 vdd vdd pmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Nc2_p4 c2_up fine4 vdd vdd pmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Nc2_on c2 hold_c2 vss vss nmos_rvt l=20n nfin=2 $ four fine cells and wire
Nc2_op c2 hold_c2 vdd vdd pmos_rvt l=20n nfin=2 $ four fine cells and wire
Nw3_on w3 hold_c2 vss vss nmos_rvt l=20n nfin=2 $ four fine cells and wire
Nw3_op w3 hold_c2 vdd vdd pmos_rvt l=20n nfin=2 $ four fine cells and wire
Nc2_kn hold_c2 c2 vss vss nmos_rvt l=100n nfin=1 $ weak keeper, loses to the write stack
Nc2_kp hold_c2 c2 vdd vdd pmos_rvt l=100n nfin=1 $ weak keeper, loses to the write stack

* Constant lines
xtie_w0 vss vdd w0 TIEHIx1_ASAP7_75t_R
xtie_c3 vss vdd c3 TIELOx1_ASAP7_75t_R

* Row r0 = fine4 or fine3 or fine2
Nr0_clkn hold_r0 pulse r0_down vss nmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Nr0_n4 r0_down fine4 vss vss nmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Nr0_n3 r0_down fine3 vss vss nmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Nr0_n2 r0_down fine2 vss vss nmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Nr0_clkp hold_r0 pulse_b r0_up vdd pmos_rvt l=20n nfin=3 $ four in series
Nr0_p4 r0_up fine4 r0_mid1 vdd pmos_rvt l=20n nfin=3 $ four in series
Nr0_p3 r0_mid1 fine3 r0_mid2 vdd pmos_rvt l=20n nfin=3 $ four in series
Nr0_p2 r0_mid2 fine2 vdd vdd pmos_rvt l=20n nfin=3 $ four in series
Nr0_on r0 hold_r0 vss vss nmos_rvt l=20n nfin=2 $ four fine cells and wire
Nr0_op r0 hold_r0 vdd vdd pmos_rvt l=20n nfin=2 $ four fine cells and wire
Nr0_kn hold_r0 r0 vss vss nmos_rvt l=100n nfin=1 $ weak keeper, loses to the write stack
Nr0_kp hold_r0 r0 vdd vdd pmos_rvt l=100n nfin=1 $ weak keeper, loses to the write stack

* Row r1 = (not fine4 and fine3) or (fine4 and not (fine3 and fine2))
Nr1_clkn hold_r1 pulse r1_down vss nmos_rvt l=20n nfin=3 $ three in series
Nr1_na4 r1_down fine4_b r1_odd vss nmos_rvt l=20n nfin=3 $ three in series
Nr1_na3 r1_odd fine3 vss vss nmos_rvt l=20n nfin=3 $ three in series
Nr1_nb4 r1_down fine4 r1_even vss nmos_rvt l=20n nfin=3 $ three in series
Nr1_nb3 r1_even fine3_b vss vss nmos_rvt l=20n nfin=3 $ three in series
Nr1_nb2 r1_even fine2_b vss vss nmos_rvt l=20n nfin=3 $ three in series
Nr1_clkp hold_r1 pulse_b r1_up vdd pmos_rvt l=20n nfin=3 $ four in series
Nr1_pa4 r1_up fine4_b r1_mid vdd pmos_rvt l=20n nfin=3 $ four in series
Nr1_pa3 r1_up fine3 r1_mid vdd pmos_rvt l=20n nfin=3 $ four in series
Nr1_pb4 r1_mid fine4 vdd vdd pmos_rvt l=20n nfin=3 $ four in series
Nr1_pb3 r1_mid fine3_b r1_stack vdd pmos_rvt l=20n nfin=3 $ four in series
Nr1_pb2 r1_stack fine2_b vdd vdd pmos_rvt l=20n nfin=3 $ four in series
Nr1_on r1 hold_r1 vss vss nmos_rvt l=20n nfin=2 $ four fine cells and wire
Nr1_op r1 hold_r1 vdd vdd pmos_rvt l=20n nfin=2 $ four fine cells and wire
Nr1_kn hold_r1 r1 vss vss nmos_rvt l=100n nfin=1 $ weak keeper, loses to the write stack
Nr1_kp hold_r1 r1 vdd vdd pmos_rvt l=100n nfin=1 $ weak keeper, loses to the write stack

* Row r2 = (fine4 and not fine3) or (not fine4 and fine3 and fine2)
Nr2_clkn hold_r2 pulse r2_down vss nmos_rvt l=20n nfin=3 $ four in series
Nr2_na4 r2_down fine4 r2_even vss nmos_rvt l=20n nfin=3 $ four in series
Nr2_na3 r2_even fine3_b vss vss nmos_rvt l=20n nfin=3 $ four in series
Nr2_nb4 r2_down fine4_b r2_odd1 vss nmos_rvt l=20n nfin=3 $ four in series
Nr2_nb3 r2_odd1 fine3 r2_odd2 vss nmos_rvt l=20n nfin=3 $ four in series
Nr2_nb2 r2_odd2 fine2 vss vss nmos_rvt l=20n nfin=3 $ four in series
Nr2_clkp hold_r2 pulse_b r2_up vdd pmos_rvt l=20n nfin=3 $ three in series
Nr2_pa4 r2_up fine4 r2_mid vdd pmos_rvt l=20n nfin=3 $ three in series
Nr2_pa3 r2_up fine3_b r2_mid vdd pmos_rvt l=20n nfin=3 $ three in series
Nr2_pb4 r2_mid fine4_b vdd vdd pmos_rvt l=20n nfin=3 $ three in series
Nr2_pb3 r2_mid fine3 vdd vdd pmos_rvt l=20n nfin=3 $ three in series
Nr2_pb2 r2_mid fine2 vdd vdd pmos_rvt l=20n nfin=3 $ three in series
Nr2_on r2 hold_r2 vss vss nmos_rvt l=20n nfin=2 $ four fine cells and wire
Nr2_op r2 hold_r2 vdd vdd pmos_rvt l=20n nfin=2 $ four fine cells and wire
Nr2_kn hold_r2 r2 vss vss nmos_rvt l=100n nfin=1 $ weak keeper, loses to the write stack
Nr2_kp hold_r2 r2 vdd vdd pmos_rvt l=100n nfin=1 $ weak keeper, loses to the write stack

* Row r3 = fine4 and not fine3 and not fine2
Nr3_clkn hold_r3 pulse r3_down vss nmos_rvt l=20n nfin=3 $ four in series
Nr3_n4 r3_down fine4 r3_mid1 vss nmos_rvt l=20n nfin=3 $ four in series
Nr3_n3 r3_mid1 fine3_b r3_mid2 vss nmos_rvt l=20n nfin=3 $ four in series
Nr3_n2 r3_mid2 fine2_b vss vss nmos_rvt l=20n nfin=3 $ four in series
Nr3_clkp hold_r3 pulse_b r3_up vdd pmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Nr3_p4 r3_up fine4 vdd vdd pmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Nr3_p3 r3_up fine3_b vdd vdd pmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Nr3_p2 r3_up fine2_b vdd vdd pmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Nr3_on r3 hold_r3 vss vss nmos_rvt l=20n nfin=2 $ four fine cells and wire
Nr3_op r3 hold_r3 vdd vdd pmos_rvt l=20n nfin=2 $ four fine cells and wire
Nr3_kn hold_r3 r3 vss vss nmos_rvt l=100n nfin=1 $ weak keeper, loses to the write stack
Nr3_kp hold_r3 r3 vdd vdd pmos_rvt l=100n nfin=1 $ weak keeper, loses to the write stack

* Single s0 = fine1 or fine0
Ns0_clkn hold_s0 pulse s0_down vss nmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Ns0_n1 s0_down fine1 vss vss nmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Ns0_n0 s0_down fine0 vss vss nmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Ns0_clkp hold_s0 pulse_b s0_up vdd pmos_rvt l=20n nfin=3 $ three in series
Ns0_p1 s0_up fine1 s0_mid vdd pmos_rvt l=20n nfin=3 $ three in series
Ns0_p0 s0_mid fine0 vdd vdd pmos_rvt l=20n nfin=3 $ three in series
Ns0_on s0 hold_s0 vss vss nmos_rvt l=20n nfin=2 $ single cells and wire
Ns0_op s0 hold_s0 vdd vdd pmos_rvt l=20n nfin=2 $ single cells and wire
Ns0_kn hold_s0 s0 vss vss nmos_rvt l=100n nfin=1 $ weak keeper, loses to the write stack
Ns0_kp hold_s0 s0 vdd vdd pmos_rvt l=100n nfin=1 $ weak keeper, loses to the write stack

* Single s1 = fine1
Ns1_clkn hold_s1 pulse s1_down vss nmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Ns1_n1 s1_down fine1 vss vss nmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Ns1_clkp hold_s1 pulse_b s1_up vdd pmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Ns1_p1 s1_up fine1 vdd vdd pmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Ns1_on s1 hold_s1 vss vss nmos_rvt l=20n nfin=2 $ single cells and wire
Ns1_op s1 hold_s1 vdd vdd pmos_rvt l=20n nfin=2 $ single cells and wire
Ns1_kn hold_s1 s1 vss vss nmos_rvt l=100n nfin=1 $ weak keeper, loses to the write stack
Ns1_kp hold_s1 s1 vdd vdd pmos_rvt l=100n nfin=1 $ weak keeper, loses to the write stack

* Single s2 = fine1 and fine0
Ns2_clkn hold_s2 pulse s2_down vss nmos_rvt l=20n nfin=3 $ three in series
Ns2_n1 s2_down fine1 s2_mid vss nmos_rvt l=20n nfin=3 $ three in series
Ns2_n0 s2_mid fine0 vss vss nmos_rvt l=20n nfin=3 $ three in series
Ns2_clkp hold_s2 pulse_b s2_up vdd pmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Ns2_p1 s2_up fine1 vdd vdd pmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Ns2_p0 s2_up fine0 vdd vdd pmos_rvt l=20n nfin=2 $ write device, overdrives the keeper
Ns2_on s2 hold_s2 vss vss nmos_rvt l=20n nfin=2 $ single cells and wire
Ns2_op s2 hold_s2 vdd vdd pmos_rvt l=20n nfin=2 $ single cells and wire
Ns2_kn hold_s2 s2 vss vss nmos_rvt l=100n nfin=1 $ weak keeper, loses to the write stack
Ns2_kp hold_s2 s2 vdd vdd pmos_rvt l=100n nfin=1 $ weak keeper, loses to the write stack

* Wire loads
Cw_delay1 delay1 vss {cwire}
Cw_delay2 delay2 vss {cwire}
Cw_delay3 delay3 vss {cwire}
Cw_pulse_mid pulse_mid vss {cwire}
Cw_pulse_b pulse_b vss {cwire}
Cw_pulse pulse vss {cwire}
Cw_fine2_b fine2_b vss {cwire}
Cw_fine3_b fine3_b vss {cwire}
Cw_fine4_b fine4_b vss {cwire}
Cw_hold_c0 hold_c0 vss {cwire}
Cw_c0_down c0_down vss {cwire}
Cw_c0_up c0_up vss {cwire}
Cw_c0_mid c0_mid vss {cwire}
Cw_hold_c1 hold_c1 vss {cwire}
Cw_c1_down c1_down vss {cwire}
Cw_c1_up c1_up vss {cwire}
Cw_hold_c2 hold_c2 vss {cwire}
Cw_c2_down c2_down vss {cwire}
Cw_c2_mid c2_mid vss {cwire}
Cw_c2_up c2_up vss {cwire}
Cw_hold_r0 hold_r0 vss {cwire}
Cw_r0_down r0_down vss {cwire}
Cw_r0_up r0_up vss {cwire}
Cw_r0_mid1 r0_mid1 vss {cwire}
Cw_r0_mid2 r0_mid2 vss {cwire}
Cw_hold_r1 hold_r1 vss {cwire}
Cw_r1_down r1_down vss {cwire}
Cw_r1_odd r1_odd vss {cwire}
Cw_r1_even r1_even vss {cwire}
Cw_r1_up r1_up vss {cwire}
Cw_r1_mid r1_mid vss {cwire}
Cw_r1_stack r1_stack vss {cwire}
Cw_hold_r2 hold_r2 vss {cwire}
Cw_r2_down r2_down vss {cwire}
Cw_r2_even r2_even vss {cwire}
Cw_r2_odd1 r2_odd1 vss {cwire}
Cw_r2_odd2 r2_odd2 vss {cwire}
Cw_r2_up r2_up vss {cwire}
Cw_r2_mid r2_mid vss {cwire}
Cw_hold_r3 hold_r3 vss {cwire}
Cw_r3_down r3_down vss {cwire}
Cw_r3_mid1 r3_mid1 vss {cwire}
Cw_r3_mid2 r3_mid2 vss {cwire}
Cw_r3_up r3_up vss {cwire}
Cw_hold_s0 hold_s0 vss {cwire}
Cw_s0_down s0_down vss {cwire}
Cw_s0_up s0_up vss {cwire}
Cw_s0_mid s0_mid vss {cwire}
Cw_hold_s1 hold_s1 vss {cwire}
Cw_s1_down s1_down vss {cwire}
Cw_s1_up s1_up vss {cwire}
Cw_hold_s2 hold_s2 vss {cwire}
Cw_s2_down s2_down vss {cwire}
Cw_s2_mid s2_mid vss {cwire}
Cw_s2_up s2_up vss {cwire}
Cw_c0 c0 vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_w0 w0 vss {cwire}
Cw_w1 w1 vss {cwire}
Cw_w2 w2 vss {cwire}
Cw_w3 w3 vss {cwire}
Cw_r0 r0 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_clk_b clk_b vss {cwire}
.ends
