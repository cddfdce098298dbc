* Bang-bang sampler
.subckt sampler clk d early vdd vss

* Aperture replica
* Delay d by the sense amplifier's aperture, so that the sampler's zero sits at d = clk. Only d's rising edge
* meets clk, so each stage is sized for that edge alone.
Nnrep1 d_mid d vss vss nmos_rvt l=20n nfin=4 $ sets the replica, about 6 ps at tt; rvt tracks the aperture
Nprep1 d_mid d vdd vdd pmos_rvt l=20n nfin=1 $ minimum, keeps d's load at 5 gate fins
Nnrep2 d_pair d_mid vss vss nmos_rvt l=20n nfin=1 $ minimum, d_pair's fall is never sampled
Nprep2 d_pair d_mid vdd vdd pmos_rvt l=20n nfin=4 $ drives the pair and the complement, 8 gate fins

* Complement of d
Nninv db d_pair vss vss nmos_rvt l=20n nfin=2 $ fast db edge; d_pair drives 8 gate fins in all
Npinv db d_pair vdd vdd pmos_rvt l=20n nfin=2 $ same strength as the pull-down

* Sense amplifier
Ntail tail clk vss vss nmos_rvt l=20n nfin=4 $ as wide as one input; clk sees 14 gate fins in all
Nind xd d_pair tail vss nmos_rvt l=20n nfin=4 $ gain over the latch's offset
Ninb xb db tail vss nmos_rvt l=20n nfin=4 $ matches the d side
Nnld ld lb xd vss nmos_rvt l=20n nfin=2 $ regeneration, small for low kickback
Nnlb lb ld xb vss nmos_rvt l=20n nfin=2 $ matches the d side
Npld ld lb vdd vdd pmos_rvt l=20n nfin=2 $ holds the winning side high
Nplb lb ld vdd vdd pmos_rvt l=20n nfin=2 $ matches the d side
Nrld ld clk vdd vdd pmos_rvt l=20n nfin=1 $ precharge within the low phase
Nrlb lb clk vdd vdd pmos_rvt l=20n nfin=1 $ precharge within the low phase
Nrxd xd clk vdd vdd pmos_rvt l=20n nfin=1 $ clears the pair's drains of the last decision
Nrxb xb clk vdd vdd pmos_rvt l=20n nfin=1 $ clears the pair's drains of the last decision

* Set-reset latch
Npsetd earlyq ld vdd vdd pmos_rvt l=20n nfin=2 $ sets within a few ps of the decision
Npholde earlyq lateq vdd vdd pmos_rvt l=20n nfin=1 $ holds through precharge only
Nnholde earlyq lateq stacke vss nmos_rvt l=20n nfin=2 $ two in series, so twice the pull-up's fins
Nnsetd stacke ld vss vss nmos_rvt l=20n nfin=2 $ two in series, so twice the pull-up's fins
Npsetb lateq lb vdd vdd pmos_rvt l=20n nfin=2 $ mirrors the early side
Npholdl lateq earlyq vdd vdd pmos_rvt l=20n nfin=1 $ mirrors the early side
Nnholdl lateq earlyq stackl vss nmos_rvt l=20n nfin=2 $ mirrors the early side
Nnsetb stackl lb vss vss nmos_rvt l=20n nfin=2 $ mirrors the early side

* Clock complement
Nnclk clkb clk vss vss nmos_rvt l=20n nfin=1 $ drives four flip-flop gates only
Npclk clkb clk vdd vdd pmos_rvt l=20n nfin=1 $ drives four flip-flop gates only

* Master latch, open while clk is high
Npmd mpd lateq vdd vdd pmos_rvt l=20n nfin=1 $ minimum, settles within the half period
Npmc master clkb mpd vdd pmos_rvt l=20n nfin=1 $ minimum
Nnmc master clk mnd vss nmos_rvt l=20n nfin=1 $ minimum
Nnmd mnd lateq vss vss nmos_rvt l=20n nfin=1 $ minimum, a small load on the latch
Nnmi masterb master vss vss nmos_rvt l=20n nfin=1 $ keeper inverter, minimum
Npmi masterb master vdd vdd pmos_rvt l=20n nfin=1 $ keeper inverter, minimum
Npmk mpk masterb vdd vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Npmkc master clk mpk vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Nnmkc master clkb mnk vss nmos_rvt l=20n nfin=1 $ keeper, minimum
Nnmk mnk masterb vss vss nmos_rvt l=20n nfin=1 $ keeper, minimum

* Slave latch, open while clk is low
Npsd spd master vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Npsc slave clk spd vdd pmos_rvt l=20n nfin=1 $ minimum
Nnsc slave clkb snd vss nmos_rvt l=20n nfin=1 $ minimum
Nnsd snd master vss vss nmos_rvt l=20n nfin=1 $ minimum
Nnso early slave vss vss nmos_rvt l=20n nfin=2 $ drives the logic's input buffer
Npso early slave vdd vdd pmos_rvt l=20n nfin=2 $ drives the logic's input buffer
Npsk spk early vdd vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Npskc slave clkb spk vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Nnskc slave clk snk vss nmos_rvt l=20n nfin=1 $ keeper, minimum
Nnsk snk early vss vss nmos_rvt l=20n nfin=1 $ keeper, minimum

* Wire loads
Cw_d_mid d_mid vss {cwire}
Cw_d_pair d_pair vss {cwire}
Cw_db db vss {cwire}
Cw_tail tail vss {cwire}
Cw_xd xd vss {cwire}
Cw_xb xb vss {cwire}
Cw_ld ld vss {cwire}
Cw_lb lb vss {cwire}
Cw_stacke stacke vss {cwire}
Cw_stackl stackl vss {cwire}
Cw_earlyq earlyq vss {cwire}
Cw_lateq lateq vss {cwire}
Cw_clkb clkb vss {cwire}
Cw_mpd mpd vss {cwire}
Cw_mnd mnd vss {cwire}
Cw_master master vss {cwire}
Cw_masterb masterb vss {cwire}
Cw_mpk mpk vss {cwire}
Cw_mnk mnk vss {cwire}
Cw_spd spd vss {cwire}
Cw_snd snd vss {cwire}
Cw_slave slave vss {cwire}
Cw_spk spk vss {cwire}
Cw_snk snk vss {cwire}
Cw_early early vss {cwire}
.ends
