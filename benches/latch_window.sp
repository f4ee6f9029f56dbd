Dinrex delay latch in the conduction window over VCON

.include rf_source.inc

.param rf_period = {1/rf_freq}
.param rf_lag = {atan(rf_rs*rf_b/(1 + rf_rs*rf_g))/rf_w}
.param wend_at = {1.8n + rf_lag}
.csparam rf_period = {rf_period}
.csparam vdd_level = {vdd}
.csparam rf_lag = {rf_lag}

* rail, with the up switch's channel and the up latch on their own meters
vsupply vdd 0 {vdd}
vswitch out_up vdd 0
vlatch vdd vdd_latch 0

* tank and both halves
xsrc rfp rfn rf_source
xtank rfp rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28 mult=28
xsw_up rfp rfn gate_up vmax_up out_up started_up vdd 0 power_switch
xsw_dn rfn rfp gate_dn vmax_dn vdd started_dn vdd 0 power_switch
xdrv_up trip_up armed_up gate_up vmax_up vdd 0 gate_driver
xdrv_dn trip_dn armed_dn gate_dn vmax_dn vdd 0 gate_driver
xcmp_up rfp rfn vmax_up trip_up vdd 0 comparator
xcmp_dn rfn rfp vmax_dn trip_dn vdd 0 comparator
xlat_up rfp rfn trip_up wake vcon wend_up armed_up vend_up vdd_latch 0 delay_latch
xlat_dn rfn rfp trip_dn wake vcon wend_dn armed_dn vend_dn vdd 0 delay_latch

* wiring and the flags' input
cgate_up gate_up 0 10f
cgate_dn gate_dn 0 10f
ctrip_up trip_up 0 5f
ctrip_dn trip_dn 0 5f
carmed_up armed_up 0 5f
carmed_dn armed_dn 0 5f
cvend_up vend_up 0 5f
cvend_dn vend_dn 0 5f

* window ends 1.8 ns after each zero crossing, down at the next crossing
* The tank lags the source by the phase of its detuning at this corner.
vwend_up wend_up_src 0 pulse(0 {vdd} {wend_at} 50p 50p {rf_period/2 - wend_at - 50p} {rf_period})
vwend_dn wend_dn_src 0 pulse(0 {vdd} {rf_period/2 + wend_at} 50p 50p {rf_period/2 - wend_at - 50p} {rf_period})
rwend_up wend_up_src wend_up 1k
rwend_dn wend_dn_src wend_dn 1k

* awake through cycle 17, then idle for the reference cycle 19
* wake falls in the up node's low half-cycle.
vwake wake_src 0 pwl(0 {vdd} {17.75*rf_period} {vdd} {17.75*rf_period + 100p} 0)
rwake wake_src wake 1k
cwake wake 0 15f

* VCON steps, each held for two cycles and read in the second
* Level 0 runs from the start, and each later level starts in the up node's
* low half-cycle, a cycle and a half before the cycle that is read.
vvcon vcon_src 0 pwl(0 0.5
+ {4.75*rf_period} 0.5 {4.75*rf_period + 50p} 0.6
+ {6.75*rf_period} 0.6 {6.75*rf_period + 50p} 0.65
+ {8.75*rf_period} 0.65 {8.75*rf_period + 50p} 0.7
+ {10.75*rf_period} 0.7 {10.75*rf_period + 50p} 0.75
+ {12.75*rf_period} 0.75 {12.75*rf_period + 50p} 0.8
+ {14.75*rf_period} 0.8 {14.75*rf_period + 50p} 0.85)
rvcon vcon_src vcon 10k
cvcon vcon 0 10f

* start-up path latched off, as it is once the rail has started
.ic v(started_up)={vdd} v(started_dn)={vdd} v(xsw_up.enable)=0 v(xsw_dn.enable)=0

.control
save v(rfp) v(rfn) v(gate_up) v(trip_up) v(armed_up) v(vend_up) v(wend_up) i(vswitch) i(vlatch)
echo "latch_window: tran over 20 RF cycles"
let tstop = 20*rf_period
tran 10p $&tstop 0 10p

let half = vdd_level/2
let iswitch = i(vswitch)
let iforward = iswitch*(iswitch gt 0)
let ireverse = -iswitch*(iswitch lt 0)
let ilatch = i(vlatch)

* zero crossing of the tank against the one that wend assumes
let t_from = 16*rf_period - rf_period/2
let rf_diff = v(rfp) - v(rfn)
meas tran t_cross when rf_diff=0 rise=1 from=$&t_from
let cross_ps = (t_cross - 16*rf_period - rf_lag)*1e12
print cross_ps

* idle reference cycle 19
let t_start = 19*rf_period
let t_stop = 20*rf_period
meas tran qf_idle integ iforward from=$&t_start to=$&t_stop
meas tran qr_idle integ ireverse from=$&t_start to=$&t_stop
meas tran ql_idle integ ilatch from=$&t_start to=$&t_stop
meas tran armed_idle max v(armed_up) from=$&t_start to=$&t_stop
let armed_idle_pct = 100*armed_idle/vdd_level
let latch_idle_uw = 1e6*vdd_level*ql_idle/rf_period
print armed_idle_pct latch_idle_uw

* switch gate in the up node's low half-cycles, cycles 2 to 19
let t_start = 2*rf_period
let t_stop = 20*rf_period
let gate_low = v(gate_up) + 2*vdd_level*(v(rfp) gt 0)
meas tran gate_low_min min gate_low from=$&t_start to=$&t_stop
print gate_low_min

* one row for each VCON level
let cycle = 4
foreach level 500 600 650 700 750 800 850
  let t_start = cycle*rf_period
  let t_stop = (cycle + 1)*rf_period
  let t_mid = t_start + rf_period/2
  let qf = 0
  let qr = 0
  let ql = 0
  let at_trip = 0
  let end_at = 0
  let vend_at = 0
  meas tran qf integ iforward from=$&t_start to=$&t_stop
  meas tran qr integ ireverse from=$&t_start to=$&t_stop
  meas tran ql integ ilatch from=$&t_start to=$&t_stop
  meas tran at_trip find v(armed_up) when v(trip_up)=$&half rise=1 from=$&t_start
  meas tran end_at when v(armed_up)=$&half fall=1 from=$&t_start
  meas tran vend_at find v(vend_up) at=$&t_mid
  let forward_pc = (qf - qf_idle)*1e12
  let reverse_pc = (qr - qr_idle)*1e12
  let latch_uw = 1e6*vdd_level*ql/rf_period
  let armed_pct = 100*at_trip/vdd_level
  let end_ns = (end_at - t_start)*1e9
  let vcon_end = vend_at gt half
  echo "forward_pc_v$level = $&forward_pc"
  echo "reverse_pc_v$level = $&reverse_pc"
  echo "armed_pct_v$level = $&armed_pct"
  echo "end_ns_v$level = $&end_ns"
  echo "vcon_end_v$level = $&vcon_end"
  echo "latch_uw_v$level = $&latch_uw"
  let cycle = cycle + 2
end
.endc

.end
