* Varactor
.subckt varactor node vp vdd vss
Nvar vp node vp vss nmos_slvt l=100n nfin=545 $ slvt puts the inversion edge inside the swing at vp = 0.35 V, fins for df/f near 0.2 per volt
.ends
