* Fine cell, single capacitor
.subckt fine_single node c w r vdd vss

* Decode w and (c or r)
Npw on_b w vdd vdd pmos_rvt l=20n nfin=2 $ same gate as the array cells
Npc on_b c mid vdd pmos_rvt l=20n nfin=2 $ as Npw
Npr mid r vdd vdd pmos_rvt l=20n nfin=2 $ as Npw
Nnw on_b w low vss nmos_rvt l=20n nfin=2 $ as Npw
Nnc low c vss vss nmos_rvt l=20n nfin=2 $ as Npw
Nnr low r vss vss nmos_rvt l=20n nfin=2 $ as Npw

* Buffer the decode
Nbn on on_b vss vss nmos_rvt l=20n nfin=6 $ same delay as the array cells
Nbp on on_b vdd vdd pmos_rvt l=20n nfin=6 $ as Nbn

* Drive ctl, low turns the capacitor on
Ndn ctl on vss vss nmos_rvt l=20n nfin=12 $ a quarter of the array cell's driver for a quarter of its capacitance, so each capacitor sees the same ctl ripple
Ndp ctl on vdd vdd pmos_rvt l=20n nfin=2 $ a quarter of the array cell's

* Capacitor
Ncap ctl node ctl vss nmos_rvt l=70n nfin=13 $ one LSB, the array's capacitor

Cw_on_b on_b vss {cwire}
Cw_on on vss {cwire}
Cw_ctl ctl vss {cwire}
Cw_mid mid vss {cwire}
Cw_low low vss {cwire}
.ends
