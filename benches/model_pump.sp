* Model bench: pump currents, divider value and filter resistance
{PREAMBLE}
.options method=trap

* Supply and bias
vsupply vdd 0 {vdd}
xbias ibias_n ibias_p vdd 0 bias
vbias_p ibias_p 0 dc {vdd/2}

* Filter with the pump off, and a test current into vp
{IDLE_STAGES}
xidle_pump idle_up idle_dn idle_code0 idle_code1 idle_code2 idle_code3 ibias_n vp vdd 0 pump
vidle_code0 idle_code0 0 dc {vdd}
vidle_code1 idle_code1 0 dc {vdd}
vidle_code2 idle_code2 0 dc {vdd}
vidle_code3 idle_code3 0 dc {vdd}
xfilter vp vdd 0 prop_filter
itest 0 vp dc 0

* Pump with up and dn driven and its output held at the divider value, then swept from 0 to the supply
{STAGES}
xbias_forced ibias_forced ibias_p_forced vdd 0 bias
vbias_p_forced ibias_p_forced 0 dc {vdd/2}
{CODE_SOURCES}
xpump up dn code0 code1 code2 code3 ibias_forced vp_pump vdd 0 pump
vsense vp_pump vforce 0
vforce vforce 0 dc {vdd/2}

.control
set wr_singlescale
set wr_vecnames
op
let vp0 = v(vp)
print vp0
set divider = $&vp0
alter itest dc = {TEST_CURRENT}
op
let vp_pushed = v(vp)
print vp_pushed
alter itest dc = 0
alter vforce dc = $divider
{CODE_STEPS}
.endc
.end
