* Current-steering charge pump
.subckt pump up dn code0 code1 code2 code3 ibias vp vdd vss

* Reference mirrors
Nmp_diode1 ibias ibias vdd vdd pmos_rvt l=40n nfin=2 $ four units average the threshold spread
Nmp_diode2 ibias ibias vdd vdd pmos_rvt l=40n nfin=2 $ four units average the threshold spread
Nmp_diode3 ibias ibias vdd vdd pmos_rvt l=40n nfin=2 $ four units average the threshold spread
Nmp_diode4 ibias ibias vdd vdd pmos_rvt l=40n nfin=2 $ four units average the threshold spread
Nmp_turn1 nbias ibias vdd vdd pmos_rvt l=40n nfin=2 $ one to one with the diode
Nmp_turn2 nbias ibias vdd vdd pmos_rvt l=40n nfin=2 $ one to one with the diode
Nmp_turn3 nbias ibias vdd vdd pmos_rvt l=40n nfin=2 $ one to one with the diode
Nmp_turn4 nbias ibias vdd vdd pmos_rvt l=40n nfin=2 $ one to one with the diode
Nmn_diode1 nbias nbias vss vss nmos_rvt l=40n nfin=2 $ four units average the threshold spread
Nmn_diode2 nbias nbias vss vss nmos_rvt l=40n nfin=2 $ four units average the threshold spread
Nmn_diode3 nbias nbias vss vss nmos_rvt l=40n nfin=2 $ four units average the threshold spread
Nmn_diode4 nbias nbias vss vss nmos_rvt l=40n nfin=2 $ four units average the threshold spread

* Unit sources, one gate line a code bit
Nmp_source1 up_rail gate_p0 vdd vdd pmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmp_source2 up_rail gate_p1 vdd vdd pmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmp_source3 up_rail gate_p1 vdd vdd pmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmp_source4 up_rail gate_p2 vdd vdd pmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmp_source5 up_rail gate_p2 vdd vdd pmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmp_source6 up_rail gate_p2 vdd vdd pmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmp_source7 up_rail gate_p2 vdd vdd pmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmp_source8 up_rail gate_p3 vdd vdd pmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmp_source9 up_rail gate_p3 vdd vdd pmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmp_source10 up_rail gate_p3 vdd vdd pmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmp_source11 up_rail gate_p3 vdd vdd pmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmp_source12 up_rail gate_p3 vdd vdd pmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmp_source13 up_rail gate_p3 vdd vdd pmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmp_source14 up_rail gate_p3 vdd vdd pmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmp_source15 up_rail gate_p3 vdd vdd pmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmn_sink1 dn_rail gate_n0 vss vss nmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmn_sink2 dn_rail gate_n1 vss vss nmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmn_sink3 dn_rail gate_n1 vss vss nmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmn_sink4 dn_rail gate_n2 vss vss nmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmn_sink5 dn_rail gate_n2 vss vss nmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmn_sink6 dn_rail gate_n2 vss vss nmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmn_sink7 dn_rail gate_n2 vss vss nmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmn_sink8 dn_rail gate_n3 vss vss nmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmn_sink9 dn_rail gate_n3 vss vss nmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmn_sink10 dn_rail gate_n3 vss vss nmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmn_sink11 dn_rail gate_n3 vss vss nmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmn_sink12 dn_rail gate_n3 vss vss nmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmn_sink13 dn_rail gate_n3 vss vss nmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmn_sink14 dn_rail gate_n3 vss vss nmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units
Nmn_sink15 dn_rail gate_n3 vss vss nmos_rvt l=40n nfin=8 $ 30 uA unit, same fins as four diode units

* Gate line switches
Nmn_pass_p0 gate_p0 code0 ibias vss nmos_rvt l=20n nfin=1 $ passes a gate line only
Nmp_off_p0 gate_p0 code0 vdd vdd pmos_rvt l=20n nfin=1 $ parks an unused line at vdd
Nmn_pass_n0 gate_n0 code0 nbias vss nmos_slvt l=20n nfin=1 $ low threshold, the line sits near 0.4 V
Nmn_off_n0 gate_n0 code_b0 vss vss nmos_rvt l=20n nfin=1 $ parks an unused line at vss
Nmn_code_b0 code_b0 code0 vss vss nmos_rvt l=20n nfin=1 $ static
Nmp_code_b0 code_b0 code0 vdd vdd pmos_rvt l=20n nfin=1 $ static
Nmn_pass_p1 gate_p1 code1 ibias vss nmos_rvt l=20n nfin=1 $ passes a gate line only
Nmp_off_p1 gate_p1 code1 vdd vdd pmos_rvt l=20n nfin=1 $ parks an unused line at vdd
Nmn_pass_n1 gate_n1 code1 nbias vss nmos_slvt l=20n nfin=1 $ low threshold, the line sits near 0.4 V
Nmn_off_n1 gate_n1 code_b1 vss vss nmos_rvt l=20n nfin=1 $ parks an unused line at vss
Nmn_code_b1 code_b1 code1 vss vss nmos_rvt l=20n nfin=1 $ static
Nmp_code_b1 code_b1 code1 vdd vdd pmos_rvt l=20n nfin=1 $ static
Nmn_pass_p2 gate_p2 code2 ibias vss nmos_rvt l=20n nfin=1 $ passes a gate line only
Nmp_off_p2 gate_p2 code2 vdd vdd pmos_rvt l=20n nfin=1 $ parks an unused line at vdd
Nmn_pass_n2 gate_n2 code2 nbias vss nmos_slvt l=20n nfin=1 $ low threshold, the line sits near 0.4 V
Nmn_off_n2 gate_n2 code_b2 vss vss nmos_rvt l=20n nfin=1 $ parks an unused line at vss
Nmn_code_b2 code_b2 code2 vss vss nmos_rvt l=20n nfin=1 $ static
Nmp_code_b2 code_b2 code2 vdd vdd pmos_rvt l=20n nfin=1 $ static
Nmn_pass_p3 gate_p3 code3 ibias vss nmos_rvt l=20n nfin=1 $ passes a gate line only
Nmp_off_p3 gate_p3 code3 vdd vdd pmos_rvt l=20n nfin=1 $ parks an unused line at vdd
Nmn_pass_n3 gate_n3 code3 nbias vss nmos_slvt l=20n nfin=1 $ low threshold, the line sits near 0.4 V
Nmn_off_n3 gate_n3 code_b3 vss vss nmos_rvt l=20n nfin=1 $ parks an unused line at vss
Nmn_code_b3 code_b3 code3 vss vss nmos_rvt l=20n nfin=1 $ static
Nmp_code_b3 code_b3 code3 vdd vdd pmos_rvt l=20n nfin=1 $ static

* Switch drivers
* Each steering switch turns on before its dump switch turns off, so vp never recharges a rail
* that has collapsed while both switches were off.
Nmn_up_b up_b up vss vss nmos_rvt l=20n nfin=6 $ fast turn-on of the up switch
Nmp_up_b up_b up vdd vdd pmos_rvt l=20n nfin=3 $ drives the up switch gate
Nmn_up_late up_late up_b vss vss nmos_rvt l=20n nfin=3 $ drives the dump switch gate
Nmp_up_late up_late up_b vdd vdd pmos_rvt l=20n nfin=3 $ drives the dump switch gate
Nmn_dn_b dn_b dn vss vss nmos_rvt l=20n nfin=3 $ light load, one gate pair
Nmp_dn_b dn_b dn vdd vdd pmos_rvt l=20n nfin=3 $ light load, one gate pair
Nmn_dn_late dn_late dn_b vss vss nmos_rvt l=20n nfin=3 $ drives the down switch gate
Nmp_dn_late dn_late dn_b vdd vdd pmos_rvt l=20n nfin=6 $ fast turn-on of the down switch
Nmn_dn_gate dn_dump dn_late vss vss nmos_rvt l=20n nfin=3 $ drives the dump switch gate
Nmp_dn_gate dn_dump dn_late vdd vdd pmos_rvt l=20n nfin=3 $ drives the dump switch gate

* Steering switches
Nmp_up_on vp up_b up_rail vdd pmos_slvt l=20n nfin=24 $ low drop at 15 units
Nmp_up_dump dump up_late up_rail vdd pmos_slvt l=20n nfin=24 $ same as its twin
Nmn_dn_on vp dn_late dn_rail vss nmos_slvt l=20n nfin=16 $ low drop at 15 units
Nmn_dn_dump dump dn_dump dn_rail vss nmos_slvt l=20n nfin=16 $ same as its twin

* Dump follower
Nmn_follow_in mirror vp tail vss nmos_slvt l=20n nfin=4 $ low threshold keeps the tail in saturation
Nmn_follow_out dump dump tail vss nmos_slvt l=20n nfin=4 $ low threshold keeps the tail in saturation
Nmp_follow_mirror mirror mirror vdd vdd pmos_rvt l=40n nfin=4 $ mirror load
Nmp_follow_out dump mirror vdd vdd pmos_rvt l=40n nfin=4 $ mirror load
Nmn_follow_tail tail nbias vss vss nmos_rvt l=40n nfin=8 $ one unit, 30 uA
Cdump dump vss {100f*cscale}

* Wire loads
Cw_nbias nbias vss {cwire}
Cw_up_rail up_rail vss {cwire}
Cw_dn_rail dn_rail vss {cwire}
Cw_gate_p0 gate_p0 vss {cwire}
Cw_gate_p1 gate_p1 vss {cwire}
Cw_gate_p2 gate_p2 vss {cwire}
Cw_gate_p3 gate_p3 vss {cwire}
Cw_gate_n0 gate_n0 vss {cwire}
Cw_gate_n1 gate_n1 vss {cwire}
Cw_gate_n2 gate_n2 vss {cwire}
Cw_gate_n3 gate_n3 vss {cwire}
Cw_code_b0 code_b0 vss {cwire}
Cw_code_b1 code_b1 vss {cwire}
Cw_code_b2 code_b2 vss {cwire}
Cw_code_b3 code_b3 vss {cwire}
Cw_up_b up_b vss {cwire}
Cw_up_late up_late vss {cwire}
Cw_dn_b dn_b vss {cwire}
Cw_dn_late dn_late vss {cwire}
Cw_dn_dump dn_dump vss {cwire}
Cw_dump dump vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_tail tail vss {cwire}
Cw_ibias ibias vss {cwire}
Cw_vp vp vss {cwire}
.ends
