* Fine cell, single capacitor
.subckt fine_single node c w r vdd vss

* Decode w and (c or r), ctl low turns the capacitor on
Npw ctl w vdd vdd pmos_rvt l=20n nfin=4 $ same gate as the array cells
Npc ctl c mid vdd pmos_rvt l=20n nfin=4 $ as Npw
Npr mid r vdd vdd pmos_rvt l=20n nfin=4 $ as Npw
Nnw ctl w low vss nmos_rvt l=20n nfin=12 $ same gate as the array cells
Nnc low c vss vss nmos_rvt l=20n nfin=12 $ as Nnw
Nnr low r vss vss nmos_rvt l=20n nfin=12 $ as Nnw

* Capacitor
Ncap ctl node ctl vss nmos_rvt l=70n nfin=10 $ one LSB, the array's capacitor

Cw_ctl ctl vss {cwire}
Cw_mid mid vss {cwire}
Cw_low low vss {cwire}
.ends
