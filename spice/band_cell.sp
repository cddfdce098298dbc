* Band cell
.subckt band_cell node bit vdd vss weight=1
Cband node plate {4.64f*weight*cscale} $ metal capacitor, unit sets the band step near 0.8% at 4 GHz
Nsw plate bit vss vss nmos_slvt l=20n nfin={6*weight} $ 6 fins a unit keep the off capacitance under a tenth of the cell, slvt lets a floating plate settle within two cycles
Cw_plate plate vss {cwire}
.ends
