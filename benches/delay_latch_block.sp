Dinrex delay latch block: pulse end after the trip at a fixed VCON

.param rf_freq = 144e6
.param rf_amp = 1.45
.param rf_period = {1/rf_freq}
.param trip_at = {asin(vdd/rf_amp)/(2*3.14159265*rf_freq) + 150p}
.param wend_at = 1.8n
.csparam rf_period = {rf_period}
.csparam vdd_level = {vdd}

* rail, fixed RF sine on both nodes, each clamped near ground while low
vsupply vdd 0 {vdd}
brf rf_src 0 v = max(rf_amp*sin(2*3.14159265*rf_freq*time), -0.05)
brfo rfo_src 0 v = max(-rf_amp*sin(2*3.14159265*rf_freq*time), -0.05)
rrf rf_src rf 25
rrfo rfo_src rfo 25

* trip rises just after the node passes the rail and falls once the opposite
* node rises, as the comparator gives it
vtrip trip_src 0 pulse(0 {vdd} {trip_at} 50p 50p {rf_period/2 - trip_at} {rf_period})
rtrip trip_src trip 1k

* window end 1.8 ns after the zero crossing, down at the opposite crossing
vwend wend_src 0 pulse(0 {vdd} {wend_at} 50p 50p {rf_period/2 - wend_at - 50p} {rf_period})
rwend wend_src wend 1k

* awake in every cycle, VCON mid-range
vwake wake_src 0 {vdd}
rwake wake_src wake 1k
vvcon vcon_src 0 0.7
rvcon vcon_src vcon 10k

xdut rf rfo trip wake vcon wend armed vend vdd 0 delay_latch

* gate driver inputs on armed and the flags' input on vend
carmed armed 0 30f
cvend vend 0 5f

.control
save v(rf) v(trip) v(wend) v(armed) v(vend) i(vsupply)
let t_from = 3*rf_period
let half = vdd_level/2
let low = 0.1*vdd_level

* run at VCON 0.7 V
echo "delay_latch_block: tran over four RF cycles at VCON 0.7 V"
let tstop = 4*rf_period
tran 5p $&tstop 0 5p

* armed against the trip in the fourth cycle
meas tran t_trip when v(trip)=$&half rise=1 from=$&t_from
meas tran t_end when v(armed)=$&half fall=1 from=$&t_from
meas tran armed_at_trip find v(armed) when v(trip)=$&half rise=1 from=$&t_from
let pulse_end_ps = (t_end - t_trip)*1e12
let armed_at_trip_pct = 100*armed_at_trip/vdd_level
print pulse_end_ps armed_at_trip_pct

* run at VCON 0.85 V, where VCON ends every pulse
echo "delay_latch_block: tran over four RF cycles at VCON 0.85 V"
alter vvcon dc = 0.85
tran 5p $&tstop 0 5p
meas tran t_vend when v(vend)=$&half rise=1 from=$&t_from
meas tran t_armed_low when v(armed)=$&low fall=1 from=$&t_from
let vcon_end_ps = (t_armed_low - t_vend)*1e12
print vcon_end_ps

* run at VCON 0.5 V, where the window end takes armed down
echo "delay_latch_block: tran over four RF cycles at VCON 0.5 V"
alter vvcon dc = 0.5
tran 5p $&tstop 0 5p
meas tran t_wend when v(wend)=$&half rise=1 from=$&t_from
meas tran t_armed_low when v(armed)=$&low fall=1 from=$&t_from
meas tran vend_max max v(vend) from=$&t_from
let window_end_ps = (t_armed_low - t_wend)*1e12
let vend_at_window_end_pct = 100*vend_max/vdd_level
print window_end_ps vend_at_window_end_pct
.endc

.end
