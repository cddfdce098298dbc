* Ring stage
.subckt ring_stage in out vdd vss
Nmn out in vss vss nmos_rvt l=110n nfin=724 $ long for flicker and a fixed load near 60% of the node at 4 GHz, fins for 4 GHz near band 50
Nmp out in vdd vdd pmos_rvt l=110n nfin=724 $ same fins as the n side, the kit's p and n fins are near equal
Cw_out out vss {cwire}
.ends
