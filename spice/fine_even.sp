* Fine cell, even column
.subckt fine_even node c w r vdd vss

* Invert the row line
Npi rbar r vdd vdd pmos_rvt l=20n nfin=1 $ drives two gates only
Nni rbar r vss vss nmos_rvt l=20n nfin=1 $ drives two gates only

* Decode w and (c or not r)
Npw on_b w vdd vdd pmos_rvt l=20n nfin=2 $ small gate keeps the line load light
Npc on_b c mid vdd pmos_rvt l=20n nfin=2 $ as Npw
Npr mid rbar vdd vdd pmos_rvt l=20n nfin=2 $ as Npw
Nnw on_b w low vss nmos_rvt l=20n nfin=2 $ as Npw
Nnc low c vss vss nmos_rvt l=20n nfin=2 $ as Npw
Nnr low rbar vss vss nmos_rvt l=20n nfin=2 $ as Npw

* Buffer the decode
Nbn on on_b vss vss nmos_rvt l=20n nfin=6 $ drives the 56 fins of the ctl driver
Nbp on on_b vdd vdd pmos_rvt l=20n nfin=6 $ as Nbn

* Drive ctl, low turns the capacitors on
* One driver holds ctl whichever lines enable the cell, so a cell's capacitance does not follow the state of the c and r lines.
Ndn ctl on vss vss nmos_rvt l=20n nfin=48 $ low ctl impedance keeps the capacitors' whole value at 4 GHz, four times the single cell's
Ndp ctl on vdd vdd pmos_rvt l=20n nfin=8 $ four times the single cell's

* Capacitors
Ncap0 ctl node ctl vss nmos_rvt l=70n nfin=13 $ one LSB each, near 460 ppm at 4 GHz, fins for a band step under a third of the fine span, long for a small off share
Ncap1 ctl node ctl vss nmos_rvt l=70n nfin=13 $ as Ncap0
Ncap2 ctl node ctl vss nmos_rvt l=70n nfin=13 $ as Ncap0
Ncap3 ctl node ctl vss nmos_rvt l=70n nfin=13 $ as Ncap0

Cw_rbar rbar vss {cwire}
Cw_on_b on_b vss {cwire}
Cw_on on vss {cwire}
Cw_ctl ctl vss {cwire}
Cw_mid mid vss {cwire}
Cw_low low vss {cwire}
.ends
