* Proportional filter
.subckt prop_filter vp vdd vss
Rtop vdd vp {12k*rscale}
Rbottom vp vss {12k*rscale}
Cripple vp vss {5f*cscale}
Cw_vp vp vss {cwire}
.ends
