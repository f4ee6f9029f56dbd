Dinrex delay latch block: pulse end after the trip at a fixed VCON

.param rf_freq = 144e6
.param rf_amp = 1.45
.param rf_period = {1/rf_freq}
.param trip_at = {asin(vdd/rf_amp)/(2*3.14159265*rf_freq) + 150p}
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
vtrip trip 0 pulse(0 {vdd} {trip_at} 50p 50p {rf_period/2 - trip_at} {rf_period})

* awake in every cycle, switch gate held off, VCON mid-range
vwake wake 0 {vdd}
vgate gate 0 {vdd}
vvcon vcon_src 0 0.7
rvcon vcon_src vcon 10k

xdut rf trip rfo gate wake vcon armed full long vdd 0 delay_latch

* gate driver inputs on armed, flag loads
carmed armed 0 30f
cfull full 0 5f
clong long 0 5f

.control
echo "delay_latch_block: tran over four RF cycles"
let tstop = 4*rf_period
tran 5p $&tstop 0 5p

* armed against the trip in the fourth cycle
let t_from = 3*rf_period
let half = vdd_level/2
meas tran t_trip when v(trip)=$&half rise=1 from=$&t_from
meas tran t_end when v(armed)=$&half fall=1 from=$&t_from
let pulse_end_ps = (t_end - t_trip)*1e12
print pulse_end_ps
.endc

.end
