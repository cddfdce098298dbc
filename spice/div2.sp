* Divide-by-2
.subckt div2 clk restart q qb vdd vss

* Input buffer
Nbuf1n clk_b clk vss vss nmos_rvt l=20n nfin=1 $ 1+1 fins, about 0.1 fF on the ring node
Nbuf1p clk_b clk vdd vdd pmos_rvt l=20n nfin=1 $ matches the n side
Nbuf2n clk_in clk_b vss vss nmos_rvt l=20n nfin=4 $ sharp edges into the four clocked devices
Nbuf2p clk_in clk_b vdd vdd pmos_rvt l=20n nfin=4 $ matches the n side

* Stage 1, x = not (s or restart) while clk_in is low
Npx_s up1 s vdd vdd pmos_rvt l=20n nfin=3 $ three in series must charge x within half of a 9.7 GHz period
Npx_r up2 restart up1 vdd pmos_rvt l=20n nfin=3 $ cuts the pull-up while restart holds x low
Npx_c x clk_in up2 vdd pmos_rvt l=20n nfin=3 $ same as the other two of the stack
Nnx_s x s vss vss nmos_rvt l=20n nfin=2 $ discharges x while clk_in is high
Nnx_r x restart vss vss nmos_rvt l=20n nfin=1 $ only holds x low, no speed needed

* Stage 2, y precharged while clk_in is low
Npy_c y clk_in vdd vdd pmos_rvt l=20n nfin=2 $ precharge has the whole low phase
Nny_x y x down2 vss nmos_rvt l=20n nfin=3 $ y must fall before s starts to follow it
Nny_c down2 clk_in vss vss nmos_rvt l=20n nfin=3 $ same as the data device

* Stage 3, s = not y while clk_in is high
Nps_y s y vdd vdd pmos_rvt l=20n nfin=2 $ drives s and the output inverter
Nns_y s y down3 vss nmos_rvt l=20n nfin=2 $ smaller than stage 2, so y wins the race at the edge
Nns_c down3 clk_in vss vss nmos_rvt l=20n nfin=2 $ same as the data device
Nns_r s restart vss vss nmos_rvt l=20n nfin=1 $ holds s low while clk_in is low too, only a keeper

* Outputs, q high while restart holds s low
Nqn q s vss vss nmos_rvt l=20n nfin=3 $ drives the counter's clocked gates
Nqp q s vdd vdd pmos_rvt l=20n nfin=3 $ matches the n side
Nqbn qb q vss vss nmos_rvt l=20n nfin=1 $ qb is a light load only
Nqbp qb q vdd vdd pmos_rvt l=20n nfin=1 $ matches the n side

* Wire loads
Cw_clk_b clk_b vss {cwire}
Cw_clk_in clk_in vss {cwire}
Cw_up1 up1 vss {cwire}
Cw_up2 up2 vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_down2 down2 vss {cwire}
Cw_s s vss {cwire}
Cw_down3 down3 vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
.ends
