* Pump bias reference
.subckt bias ibias_n ibias_p vdd vss

* Reference branch
Rref vdd ref_gate {8.2k*rscale}
Nmn_ref1 ref_gate ref_gate vss vss nmos_rvt l=40n nfin=2 $ four units average the threshold spread
Nmn_ref2 ref_gate ref_gate vss vss nmos_rvt l=40n nfin=2 $ four units average the threshold spread
Nmn_ref3 ref_gate ref_gate vss vss nmos_rvt l=40n nfin=2 $ four units average the threshold spread
Nmn_ref4 ref_gate ref_gate vss vss nmos_rvt l=40n nfin=2 $ four units average the threshold spread

* Sink output
Nmn_out1 ibias_n ref_gate vss vss nmos_rvt l=40n nfin=2 $ one to one with the reference
Nmn_out2 ibias_n ref_gate vss vss nmos_rvt l=40n nfin=2 $ one to one with the reference
Nmn_out3 ibias_n ref_gate vss vss nmos_rvt l=40n nfin=2 $ one to one with the reference
Nmn_out4 ibias_n ref_gate vss vss nmos_rvt l=40n nfin=2 $ one to one with the reference

* Source output
Nmn_turn1 turn_gate ref_gate vss vss nmos_rvt l=40n nfin=2 $ one to one with the reference
Nmn_turn2 turn_gate ref_gate vss vss nmos_rvt l=40n nfin=2 $ one to one with the reference
Nmn_turn3 turn_gate ref_gate vss vss nmos_rvt l=40n nfin=2 $ one to one with the reference
Nmn_turn4 turn_gate ref_gate vss vss nmos_rvt l=40n nfin=2 $ one to one with the reference
Nmp_turn1 turn_gate turn_gate vdd vdd pmos_rvt l=40n nfin=2 $ four units average the threshold spread
Nmp_turn2 turn_gate turn_gate vdd vdd pmos_rvt l=40n nfin=2 $ four units average the threshold spread
Nmp_turn3 turn_gate turn_gate vdd vdd pmos_rvt l=40n nfin=2 $ four units average the threshold spread
Nmp_turn4 turn_gate turn_gate vdd vdd pmos_rvt l=40n nfin=2 $ four units average the threshold spread
Nmp_out1 ibias_p turn_gate vdd vdd pmos_rvt l=40n nfin=2 $ one to one with the turn-around
Nmp_out2 ibias_p turn_gate vdd vdd pmos_rvt l=40n nfin=2 $ one to one with the turn-around
Nmp_out3 ibias_p turn_gate vdd vdd pmos_rvt l=40n nfin=2 $ one to one with the turn-around
Nmp_out4 ibias_p turn_gate vdd vdd pmos_rvt l=40n nfin=2 $ one to one with the turn-around

* Wire loads
Cw_ref_gate ref_gate vss {cwire}
Cw_turn_gate turn_gate vss {cwire}
Cw_ibias_n ibias_n vss {cwire}
Cw_ibias_p ibias_p vss {cwire}
.ends
