* Divide-by-6 to 9 counter
.subckt divm clk_half m0 m1 restart fb vdd vss

* Five TSPC flip-flops, each giving s = not d at the rising edge of clk_half, form a twisted ring
* of 3, 4, 4 or 5 stages (M = 6, 7, 8, 9), and the odd ratios skip one state. restart holds
* clk_half high through div2, so each flip-flop is held from its stage-2 node without a clock.
* The held state s1..s5 = 1 0 0 1 0 keeps fb high and puts its next rising edge exactly M
* clk_half edges after the release.

* Select and tap inverters
Nm1bn m1_b m1 vss vss nmos_rvt l=20n nfin=1 $ static line
Nm1bp m1_b m1 vdd vdd pmos_rvt l=20n nfin=1 $ static line
Ns4bn s4_b s4 vss vss nmos_rvt l=20n nfin=2 $ feeds one stack gate pair
Ns4bp s4_b s4 vdd vdd pmos_rvt l=20n nfin=2 $ matches the n side
Nrbn restart_b restart vss vss nmos_rvt l=20n nfin=1 $ three hold devices, no speed needed
Nrbp restart_b restart vdd vdd pmos_rvt l=20n nfin=1 $ matches the n side

* Flip-flop 1, stage 1: x1 = not (m1_b s3 + (m1 + m0) s4_b + m1 m0 s5) while clk_half is low
Nnx1_a x1 m1_b xa vss nmos_rvt l=20n nfin=2 $ static select next to x1, so an unselected branch adds no charge
Nnx1_a3 xa s3 vss vss nmos_rvt l=20n nfin=2 $ two in series
Nnx1_b1 x1 m1 xb vss nmos_rvt l=20n nfin=2 $ static select
Nnx1_b0 x1 m0 xb vss nmos_rvt l=20n nfin=2 $ static select
Nnx1_b4 xb s4_b vss vss nmos_rvt l=20n nfin=2 $ two in series
Nnx1_c1 x1 m1 xc1 vss nmos_rvt l=20n nfin=2 $ static select
Nnx1_c0 xc1 m0 xc0 vss nmos_rvt l=20n nfin=2 $ static select
Nnx1_c5 xc0 s5 vss vss nmos_rvt l=20n nfin=2 $ three in series, only used at M = 9
Npx1_a xu1 m1_b vdd vdd pmos_rvt l=20n nfin=3 $ up to five in series at M = 6, so 3 fins
Npx1_a3 xu1 s3 vdd vdd pmos_rvt l=20n nfin=3 $ same as the stack
Npx1_b4 xu2 s4_b xu1 vdd pmos_rvt l=20n nfin=3 $ same as the stack
Npx1_b1 xu3 m1 xu1 vdd pmos_rvt l=20n nfin=3 $ same as the stack
Npx1_b0 xu2 m0 xu3 vdd pmos_rvt l=20n nfin=3 $ same as the stack
Npx1_c1 xu4 m1 xu2 vdd pmos_rvt l=20n nfin=3 $ same as the stack
Npx1_c0 xu4 m0 xu2 vdd pmos_rvt l=20n nfin=3 $ same as the stack
Npx1_c5 xu4 s5 xu2 vdd pmos_rvt l=20n nfin=3 $ same as the stack
Npx1_k x1 clk_half xu4 vdd pmos_rvt l=20n nfin=3 $ same as the stack

* Flip-flop 1, stages 2 and 3, set while held
Npy1 y1 clk_half vdd vdd pmos_rvt l=20n nfin=1 $ precharge has a whole ring period
Nny1_x y1 x1 d1 vss nmos_rvt l=20n nfin=2 $ y must fall before s starts to follow it
Nny1_k d1 clk_half vss vss nmos_rvt l=20n nfin=2 $ same as the data device
Nny1_h y1 restart vss vss nmos_rvt l=20n nfin=1 $ hold, y1 low sets s1
Nps1 s1 y1 vdd vdd pmos_rvt l=20n nfin=1 $ drives flip-flop 2 only
Nns1_y s1 y1 e1 vss nmos_rvt l=20n nfin=1 $ smaller than stage 2, so y wins the race at the edge
Nns1_k e1 clk_half vss vss nmos_rvt l=20n nfin=1 $ same as the data device

* Flip-flop 2, cleared while held
Npx2_d xu21 s1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, x has a whole ring period
Npx2_k x2 clk_half xu21 vdd pmos_rvt l=20n nfin=1 $ same as the data device
Nnx2 x2 s1 vss vss nmos_rvt l=20n nfin=1 $ minimum
Npy2 y2 clk_half vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nny2_x y2 x2 d2 vss nmos_rvt l=20n nfin=2 $ y must fall before s starts to follow it
Nny2_k d2 clk_half vss vss nmos_rvt l=20n nfin=2 $ same as the data device
Npy2_h y2 restart_b vdd vdd pmos_rvt l=20n nfin=1 $ hold, s1 = 1 keeps x2 low, so y2 high clears s2
Nps2 s2 y2 vdd vdd pmos_rvt l=20n nfin=1 $ drives flip-flop 3 and the fb inverter
Nns2_y s2 y2 e2 vss nmos_rvt l=20n nfin=1 $ smaller than stage 2
Nns2_k e2 clk_half vss vss nmos_rvt l=20n nfin=1 $ same as the data device

* Flip-flop 3, cleared while held
Npx3_d xu31 s2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Npx3_k x3 clk_half xu31 vdd pmos_rvt l=20n nfin=1 $ same as the data device
Nnx3 x3 s2 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nnx3_h x3 restart vss vss nmos_rvt l=20n nfin=1 $ hold, s2 = 0 leaves x3 otherwise undriven
Npy3 y3 clk_half vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nny3_x y3 x3 d3 vss nmos_rvt l=20n nfin=2 $ y must fall before s starts to follow it
Nny3_k d3 clk_half vss vss nmos_rvt l=20n nfin=2 $ same as the data device
Npy3_h y3 restart_b vdd vdd pmos_rvt l=20n nfin=1 $ hold, y3 high clears s3
Nps3 s3 y3 vdd vdd pmos_rvt l=20n nfin=1 $ flip-flop 4 and one stack gate pair
Nns3_y s3 y3 e3 vss nmos_rvt l=20n nfin=1 $ smaller than stage 2
Nns3_k e3 clk_half vss vss nmos_rvt l=20n nfin=1 $ same as the data device

* Flip-flop 4, set while held
Npx4_d xu41 s3 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Npx4_k x4 clk_half xu41 vdd pmos_rvt l=20n nfin=1 $ same as the data device
Nnx4 x4 s3 vss vss nmos_rvt l=20n nfin=1 $ minimum
Npy4 y4 clk_half vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nny4_x y4 x4 d4 vss nmos_rvt l=20n nfin=2 $ y must fall before s starts to follow it
Nny4_k d4 clk_half vss vss nmos_rvt l=20n nfin=2 $ same as the data device
Nny4_h y4 restart vss vss nmos_rvt l=20n nfin=1 $ hold, y4 low sets s4
Nps4 s4 y4 vdd vdd pmos_rvt l=20n nfin=1 $ flip-flop 5 and the tap inverter
Nns4_y s4 y4 e4 vss nmos_rvt l=20n nfin=1 $ smaller than stage 2
Nns4_k e4 clk_half vss vss nmos_rvt l=20n nfin=1 $ same as the data device

* Flip-flop 5, cleared while held
Npx5_d xu51 s4 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Npx5_k x5 clk_half xu51 vdd pmos_rvt l=20n nfin=1 $ same as the data device
Nnx5 x5 s4 vss vss nmos_rvt l=20n nfin=1 $ minimum
Npy5 y5 clk_half vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nny5_x y5 x5 d5 vss nmos_rvt l=20n nfin=2 $ y must fall before s starts to follow it
Nny5_k d5 clk_half vss vss nmos_rvt l=20n nfin=2 $ same as the data device
Npy5_h y5 restart_b vdd vdd pmos_rvt l=20n nfin=1 $ hold, s4 = 1 keeps x5 low, so y5 high clears s5
Nps5 s5 y5 vdd vdd pmos_rvt l=20n nfin=1 $ one stack gate pair
Nns5_y s5 y5 e5 vss nmos_rvt l=20n nfin=1 $ smaller than stage 2
Nns5_k e5 clk_half vss vss nmos_rvt l=20n nfin=1 $ same as the data device

* Output, fb = not s2
Nfbn fb s2 vss vss nmos_rvt l=20n nfin=3 $ detector, sampler and bridge inputs, about 1.5 fF
Nfbp fb s2 vdd vdd pmos_rvt l=20n nfin=3 $ matches the n side

* Wire loads
Cw_m1_b m1_b vss {cwire}
Cw_s4_b s4_b vss {cwire}
Cw_restart_b restart_b vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_xa xa vss {cwire}
Cw_xb xb vss {cwire}
Cw_xc1 xc1 vss {cwire}
Cw_xc0 xc0 vss {cwire}
Cw_xu1 xu1 vss {cwire}
Cw_xu2 xu2 vss {cwire}
Cw_xu3 xu3 vss {cwire}
Cw_xu4 xu4 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_xu21 xu21 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_e2 e2 vss {cwire}
Cw_xu31 xu31 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_y3 y3 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_e3 e3 vss {cwire}
Cw_xu41 xu41 vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_y4 y4 vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_e4 e4 vss {cwire}
Cw_xu51 xu51 vss {cwire}
Cw_x5 x5 vss {cwire}
Cw_y5 y5 vss {cwire}
Cw_d5 d5 vss {cwire}
Cw_s5 s5 vss {cwire}
Cw_e5 e5 vss {cwire}
Cw_fb fb vss {cwire}
.ends
