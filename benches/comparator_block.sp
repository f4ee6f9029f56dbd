Dinrex comparator block: trip delay against the rail crossing

.param rf_freq = 144e6
.param rf_amp = 1.45
.param rf_period = {1/rf_freq}
.csparam rf_period = {rf_period}
.csparam vdd_level = {vdd}

* rail and a fixed RF sine on both nodes, each clamped near ground while low
vsupply vdd 0 {vdd}
brf rf_src 0 v = max(rf_amp*sin(2*3.14159265*rf_freq*time), -0.05)
brfo rfo_src 0 v = max(-rf_amp*sin(2*3.14159265*rf_freq*time), -0.05)
rrf rf_src rf 25
rrfo rfo_src rfo 25

* vmax follows the higher of the node and the rail, as the selector does
bvmax vmax 0 v = max(v(rf), v(vdd))

xdut rf rfo vmax trip vdd 0 comparator

* gate load of the driver's trip input
ctrip trip 0 20f

.control
echo "comparator_block: tran over four RF cycles"
let tstop = 4*rf_period
tran 5p $&tstop 0 5p

* trip against the rail crossing in the third cycle
let t_from = 2*rf_period
meas tran t_cross when v(rf)=$&vdd_level rise=1 from=$&t_from
let half = vdd_level/2
meas tran t_trip when v(trip)=$&half rise=1 from=$&t_from
let trip_delay_ps = (t_trip - t_cross)*1e12
print trip_delay_ps
.endc

.end
