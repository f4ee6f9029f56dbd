Dinrex delay latch in the conduction window over VCON

.include rf_source.inc

.param rf_period = {1/rf_freq}
.param rf_lag = {atan(rf_rs*rf_b/(1 + rf_rs*rf_g))/rf_w}
.param wend_at = {1.8n + rf_lag}
.param vcon_power = 0.7
.csparam rf_period = {rf_period}
.csparam vdd_level = {vdd}
.csparam rf_lag = {rf_lag}
.csparam vcon_power = {vcon_power}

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

* trip reset to arming in the up node's low half-cycles, cycles 2 to 16
* Both edges are searched from just after the latest window end, so an armed
* that rises first gives a negative gap. A failed search also reads negative.
let gap_min = 1
let cycle = 2
while cycle le 16
  let t_from = (cycle + 0.4)*rf_period
  let t_trip_low = 0
  let t_armed_up = 0
  meas tran t_trip_low when v(trip_up)=0.2 fall=1 from=$&t_from
  meas tran t_armed_up when v(armed_up)=0.2 rise=1 from=$&t_from
  let gap = t_armed_up - t_trip_low
  if t_trip_low lt t_from
    let gap = -1
  end
  if t_armed_up lt t_from
    let gap = -1
  end
  if gap lt gap_min
    let gap_min = gap
  end
  let cycle = cycle + 1
end
let trip_to_arm_ps = gap_min*1e12
print trip_to_arm_ps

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

* rerun at vcon_power, awake through cycle 5, then in cycles 9 and 13 only
* Each wake pulse spans the cycle's arming half-cycle and its own pulse.
echo "latch_window: tran over 14 RF cycles at VCON $&vcon_power"
alter @vvcon[pwl] = [ 0 $&vcon_power 1 $&vcon_power ]
let t_w1 = 5.5*rf_period
let t_w1e = t_w1 + 100p
let t_w2 = 8.5*rf_period
let t_w2e = t_w2 + 100p
let t_w3 = 9.5*rf_period
let t_w3e = t_w3 + 100p
let t_w4 = 12.5*rf_period
let t_w4e = t_w4 + 100p
let t_w5 = 13.5*rf_period
let t_w5e = t_w5 + 100p
alter @vwake[pwl] = [ 0 $&vdd_level $&t_w1 $&vdd_level $&t_w1e 0 $&t_w2 0 $&t_w2e $&vdd_level $&t_w3 $&vdd_level $&t_w3e 0 $&t_w4 0 $&t_w4e $&vdd_level $&t_w5 $&vdd_level $&t_w5e 0 ]
set qf_idle_run1 = "$&qf_idle"
let tstop = 14*rf_period
tran 10p $&tstop 0 10p
let iswitch = i(vswitch)
let iforward = iswitch*(iswitch gt 0)
let ilatch = i(vlatch)

* charge and latch power at 144 MHz, cycle 4
let t_start = 4*rf_period
let t_stop = 5*rf_period
let qf = 0
let ql = 0
meas tran qf integ iforward from=$&t_start to=$&t_stop
meas tran ql integ ilatch from=$&t_start to=$&t_stop
let forward_pc_power = (qf - $qf_idle_run1)*1e12
let latch_uw_144 = 1e6*vdd_level*ql/rf_period
print forward_pc_power latch_uw_144

* latch power at 36 MHz, four cycles from the arming before cycle 9
let t_start = 8.4*rf_period
let t_stop = 12.4*rf_period
let ql = 0
meas tran ql integ ilatch from=$&t_start to=$&t_stop
let latch_uw_36 = 1e6*vdd_level*ql/(4*rf_period)
print latch_uw_36
.endc

.end
