* Phase-frequency detector
.subckt pfd ref fb enable up dn vdd vss

* Clock wires
* The sampler holds the aperture replica, so both inputs reach their flip-flop clocks alike and the PFD's
* zero sits at fb = ref.
Rw_ref ref ref_clk {100*rscale} $ short low-metal wire, the same on both inputs
Rw_fb fb fb_clk {100*rscale} $ short low-metal wire, the same on both inputs

* Flip-flops
xup_flop vss vdd ref_clk vdd reset_n vdd up_n DFFASRHQNx1_ASAP7_75t_R
xdn_flop vss vdd fb_clk vdd reset_n vdd dn_n DFFASRHQNx1_ASAP7_75t_R

* Both-high mask
Nmp_both1 both_mid up_n vdd vdd pmos_rvt l=20n nfin=4 $ series pair, the mask delay sets the overlap
Nmp_both2 both dn_n both_mid vdd pmos_rvt l=20n nfin=4 $ series pair, the mask delay sets the overlap
Nmn_both1 both up_n vss vss nmos_rvt l=20n nfin=1 $ light load on the flip-flop output
Nmn_both2 both dn_n vss vss nmos_rvt l=20n nfin=1 $ light load on the flip-flop output

* Mask delay
Nmn_delay1 both_b both vss vss nmos_rvt l=20n nfin=2 $ two fins set the overlap
Nmp_delay1 both_b both vdd vdd pmos_rvt l=20n nfin=2 $ two fins set the overlap
Nmn_delay2 both_late both_b vss vss nmos_rvt l=20n nfin=4 $ drives the two mask cuts
Nmp_delay2 both_late both_b vdd vdd pmos_rvt l=20n nfin=4 $ drives the two mask cuts

* Reset
xhold vss vdd enable enable_b INVxp33_ASAP7_75t_R
xreset vss vdd both enable_b reset_n NOR2xp33_ASAP7_75t_R

* Outputs
* The flip-flop takes about 90 ps from reset to output at the slow corner, so the mask cuts the
* outputs and the reset only clears the flip-flops behind it.
Nmp_up1 up_mid up_n vdd vdd pmos_rvt l=20n nfin=3 $ series pair, fast rise into the pump
Nmp_up2 up both_late up_mid vdd pmos_rvt l=20n nfin=3 $ series pair, fast rise into the pump
Nmn_up1 up up_n vss vss nmos_rvt l=20n nfin=2 $ clears up after reset
Nmn_up2 up both_late vss vss nmos_rvt l=20n nfin=2 $ mask cut
Nmp_dn1 dn_mid dn_n vdd vdd pmos_rvt l=20n nfin=3 $ series pair, fast rise into the pump
Nmp_dn2 dn both_late dn_mid vdd pmos_rvt l=20n nfin=3 $ series pair, fast rise into the pump
Nmn_dn1 dn dn_n vss vss nmos_rvt l=20n nfin=2 $ clears dn after reset
Nmn_dn2 dn both_late vss vss nmos_rvt l=20n nfin=2 $ mask cut

* Wire loads
Cw_ref_clk ref_clk vss {cwire}
Cw_fb_clk fb_clk vss {cwire}
Cw_up_n up_n vss {cwire}
Cw_dn_n dn_n vss {cwire}
Cw_both_mid both_mid vss {cwire}
Cw_both both vss {cwire}
Cw_both_b both_b vss {cwire}
Cw_both_late both_late vss {cwire}
Cw_enable_b enable_b vss {cwire}
Cw_reset_n reset_n vss {cwire}
Cw_up_mid up_mid vss {cwire}
Cw_dn_mid dn_mid vss {cwire}
Cw_up up vss {cwire}
Cw_dn dn vss {cwire}
.ends
