* Output clock buffer
.subckt out_buf in clk_out vdd vss

* Taper by about 3.5 a stage into 50 fF
Nstage1n stage1 in vss vss nmos_rvt l=20n nfin=3 $ input about 0.3 fF, under 0.1% of a ring node
Nstage1p stage1 in vdd vdd pmos_rvt l=20n nfin=3 $ input about 0.3 fF, under 0.1% of a ring node
Nstage2n stage2 stage1 vss vss nmos_rvt l=20n nfin=12 $ taper of 4
Nstage2p stage2 stage1 vdd vdd pmos_rvt l=20n nfin=12 $ taper of 4
Nstage3n stage3 stage2 vss vss nmos_rvt l=20n nfin=40 $ taper of 3.3
Nstage3p stage3 stage2 vdd vdd pmos_rvt l=20n nfin=40 $ taper of 3.3
Nstage4n clk_out stage3 vss vss nmos_rvt l=20n nfin=140 $ 20-80% edges near 14 ps into 60 fF at ss
Nstage4p clk_out stage3 vdd vdd pmos_rvt l=20n nfin=140 $ 20-80% edges near 14 ps into 60 fF at ss

Cw_stage1 stage1 vss {cwire}
Cw_stage2 stage2 vss {cwire}
Cw_stage3 stage3 vss {cwire}
Cw_clk_out clk_out vss {cwire}
.ends
