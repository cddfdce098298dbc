* Pump, bias and filter noise at the lock point
{PREAMBLE}
.options sparse

* Supply
vsupply vdd 0 {vdd}

* Filter alone, with its output held at the lock voltage and a sense of its noise current in volts for each
* ampere, since .noise reads voltages only
xfilter vp_filter vdd 0 prop_filter
vhold_filter hold_filter 0 dc {VP} ac 1
vsense_filter vp_filter hold_filter 0
hsense_filter sense_filter 0 vsense_filter 1

* Pump and its bias at the lock code, with up and dn through their buffers and the output held likewise
xbias ibias_n ibias_p vdd 0 bias
vbias_p ibias_p 0 dc {vdd/2}
vup_source up_drive 0 dc 0
vdn_source dn_drive 0 dc 0
{STAGES}
{CODE_SOURCES}
xpump up dn code0 code1 code2 code3 ibias_n vp_pump vdd 0 pump
vhold_pump hold_pump 0 dc {VP} ac 1
vsense_pump vp_pump hold_pump 0
hsense_pump sense_pump 0 vsense_pump 1

.control
set wr_vecnames

* Filter resistors
noise v(sense_filter) vhold_filter dec 1 {LOWEST} {HIGHEST} 1
setplot previous
wrdata filter_noise.txt all
destroy all

* Pump with up and dn on, as in the overlap of each cycle in lock
alter vup_source dc = {VDD}
alter vdn_source dc = {VDD}
noise v(sense_pump) vhold_pump dec 1 {LOWEST} {HIGHEST} 1
setplot previous
wrdata pump_on_noise.txt all
destroy all

* Pump with both off for the rest of the cycle
alter vup_source dc = 0
alter vdn_source dc = 0
noise v(sense_pump) vhold_pump dec 1 {LOWEST} {HIGHEST} 1
setplot previous
wrdata pump_off_noise.txt all
.endc
.end
