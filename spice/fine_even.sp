* Fine cell, even column
.subckt fine_even node c w r vdd vss

* Invert the row line
Npi rbar r vdd vdd pmos_rvt l=20n nfin=1 $ drives two gates only
Nni rbar r vss vss nmos_rvt l=20n nfin=1 $ drives two gates only

* Decode w and (c or not r), ctl low turns the capacitors on
Npw ctl w vdd vdd pmos_rvt l=20n nfin=4 $ holds ctl at vdd, where the capacitors draw little current
Npc ctl c mid vdd pmos_rvt l=20n nfin=4 $ as Npw
Npr mid rbar vdd vdd pmos_rvt l=20n nfin=4 $ as Npw
Nnw ctl w low vss nmos_rvt l=20n nfin=12 $ 12 fins hold ctl low under the capacitor current at 4 GHz
Nnc low c vss vss nmos_rvt l=20n nfin=12 $ as Nnw
Nnr low rbar vss vss nmos_rvt l=20n nfin=12 $ as Nnw

* Capacitors
Ncap0 ctl node ctl vss nmos_rvt l=70n nfin=10 $ one LSB each, near 330 ppm at 4 GHz, long for a small off share
Ncap1 ctl node ctl vss nmos_rvt l=70n nfin=10 $ as Ncap0
Ncap2 ctl node ctl vss nmos_rvt l=70n nfin=10 $ as Ncap0
Ncap3 ctl node ctl vss nmos_rvt l=70n nfin=10 $ as Ncap0

Cw_rbar rbar vss {cwire}
Cw_ctl ctl vss {cwire}
Cw_mid mid vss {cwire}
Cw_low low vss {cwire}
.ends
