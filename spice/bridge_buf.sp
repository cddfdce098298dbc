* Bridge buffer
.subckt bridge_buf in out vdd vss
xbuf vss vdd in out BUFx2_ASAP7_75t_R $ smallest kit buffer with clean edges both ways
Cw_out out vss {cwire}
.ends
