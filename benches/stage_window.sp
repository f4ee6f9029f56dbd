Dinrex power stage at the window end

.param every = 4
.param end_delay = 1.8n
.include rf_source.inc

.param rf_period = {1/rf_freq}
.csparam rf_period = {rf_period}
.csparam vdd_level = {vdd}
.csparam every = {every}

* rail, with the up switch's channel and each block's rail port on its own meter
vsupply vdd 0 {vdd}
vswitch out_up vdd 0
vport_up vdd port_up 0
vport_dn vdd port_dn 0
vdrive_up vdd drive_up 0
vdrive_dn vdd drive_dn 0
vctl vdd vdd_ctl 0

* tank, with the sense pins on their own meters
xsrc rfp rfn rf_source
xtank rfp rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28 mult=28
vsense_p rfp rfp_sense 0
vsense_n rfn rfn_sense 0

* power stage, with the up driver's vmax on its own meter
xsw_up rfp rfn gate_up vmax_up out_up started_up port_up 0 power_switch
xsw_dn rfn rfp gate_dn vmax_dn vdd started_dn port_dn 0 power_switch
vgmax_up vmax_up gmax_up 0
xdrv_up trip_up armed_up gate_up gmax_up drive_up 0 gate_driver
xdrv_dn trip_dn armed_dn gate_dn vmax_dn drive_dn 0 gate_driver
xcmp_up rfp_sense rfn_sense vmax_up trip_up vdd_ctl 0 comparator
xcmp_dn rfn_sense rfp_sense vmax_dn trip_dn vdd_ctl 0 comparator

* latch inputs on trip, gate and armed, and wiring across the core
ctrip_up trip_up 0 25f
ctrip_dn trip_dn 0 25f
cgate_up gate_up 0 12f
cgate_dn gate_dn 0 12f
carmed_up armed_up 0 5f
carmed_dn armed_dn 0 5f

* armed from the window end
* Each half arms 1 ns after the opposite node's zero crossing and is released
* with the middle of its 100 ps fall at end_delay after its own. The up half
* is armed in cycles every, 2 every and so on, the down half in the same
* cycles half a period later. The pins lag the source by the open tank's
* phase, 0.25 ns at ss with the capacitors high, so the sources are delayed
* by the same amount to keep the end on the tank's own zero crossing.
* every = 0 leaves both halves idle, as with wake low.
.param rf_lag = {atan(rf_rs*rf_b/(1 + rf_rs*rf_g))/rf_w}
.param arm_lead = {rf_period/2 - 1n - rf_lag}
.param arm_end = {end_delay}
.param arm_width = {rf_period/2 - 1n + arm_end - 150p}
.param arm_level = {every > 0 ? vdd : 0}
.param arm_every = {every > 0 ? every : 4}
varm_up arm_up_src 0 pulse(0 {arm_level} {arm_every*rf_period - arm_lead} 100p 100p {arm_width} {arm_every*rf_period})
varm_dn arm_dn_src 0 pulse(0 {arm_level} {arm_every*rf_period + rf_period/2 - arm_lead} 100p 100p {arm_width} {arm_every*rf_period})
rarm_up arm_up_src armed_up 500
rarm_dn arm_dn_src armed_dn 500

* start-up path latched off, as it is once the rail has started
.ic v(started_up)={vdd} v(started_dn)={vdd} v(xsw_up.enable)=0 v(xsw_dn.enable)=0

.control
save v(rfp) v(rfn) v(gate_up) v(vmax_up) v(armed_up) v(trip_up) i(vswitch) i(vport_up) i(vport_dn)
+ i(vdrive_up) i(vdrive_dn) i(vgmax_up) i(vsense_p) i(vsense_n) i(vctl)
let t_stop = 20*rf_period
echo "stage_window: tran over 20 RF cycles, armed every $&every"
tran 10p $&t_stop 0 10p

* cycle 16 is armed, 17 is idle when every is 4 or 8
let t16 = 16*rf_period
let t17 = 17*rf_period
let t18 = 18*rf_period
let t_avg = 12*rf_period
let t_last = 20*rf_period

* mean rail-port, driver and sense-pin draw over the last eight cycles
meas tran port_up_a avg i(vport_up) from=$&t_avg to=$&t_last
meas tran port_dn_a avg i(vport_dn) from=$&t_avg to=$&t_last
meas tran drive_up_a avg i(vdrive_up) from=$&t_avg to=$&t_last
meas tran drive_dn_a avg i(vdrive_dn) from=$&t_avg to=$&t_last
meas tran ctl_a avg i(vctl) from=$&t_avg to=$&t_last
meas tran channel_a avg i(vswitch) from=$&t_avg to=$&t_last
let p_sense = v(rfp)*i(vsense_p) + v(rfn)*i(vsense_n)
meas tran sense_w avg p_sense from=$&t_avg to=$&t_last
meas tran rf_peak_v max v(rfp) from=$&t16 to=$&t17
let port_up_ua = 1e6*port_up_a
let port_dn_ua = 1e6*port_dn_a
let drive_ua = 1e6*(drive_up_a + drive_dn_a)
let comparator_ua = 1e6*ctl_a
let sense_uw = 1e6*sense_w

* net draw of the idle stage, with no cycle armed
* The up port less the up channel's idle current. Below zero, the stage
* pumps tank charge into the rail, which the loop cannot take back.
if every = 0
  let stage_ua = 1e6*(port_up_a - channel_a)
  print port_up_ua port_dn_ua stage_ua drive_ua comparator_ua sense_uw rf_peak_v
end

if every > 0
  * zero crossing, window and gate of cycle 16
  let rf_diff = v(rfp) - v(rfn)
  let t_look = t16 - rf_period/4
  let t_zero = -1
  meas tran t_zero when rf_diff=0 rise=1 from=$&t_look
  let t_window = -1
  meas tran t_window when v(rfp)=$&vdd_level fall=1 from=$&t16
  let gate_level = vdd_level - 0.5
  let t_on = -1
  let t_off = -1
  meas tran t_on when v(gate_up)=$&gate_level fall=1 from=$&t16
  meas tran t_off when v(gate_up)=$&gate_level rise=1 from=$&t_on
  let half = vdd_level/2
  let t_end = -1
  meas tran t_end when v(armed_up)=$&half fall=1 from=$&t16
  let zero_ns = (t_zero - t16)*1e9
  let window_ns = (t_window - t_zero)*1e9
  let on_ns = (t_on - t_zero)*1e9
  let open_ns = (t_off - t_zero)*1e9
  let end_ns = (t_end - t_zero)*1e9
  let margin_ps = (t_window - t_off)*1e12

  * forward and reverse charge, armed cycle less idle cycle
  let iswitch = i(vswitch)
  let iforward = iswitch*(iswitch gt 0)
  let ireverse = -iswitch*(iswitch lt 0)
  meas tran qf_on integ iforward from=$&t16 to=$&t17
  meas tran qr_on integ ireverse from=$&t16 to=$&t17
  meas tran qf_idle integ iforward from=$&t17 to=$&t18
  meas tran qr_idle integ ireverse from=$&t17 to=$&t18
  let p_drive = v(vmax_up)*i(vgmax_up)
  meas tran e_drive_on integ p_drive from=$&t16 to=$&t17
  meas tran e_drive_idle integ p_drive from=$&t17 to=$&t18
  if every > 1
    let forward_pc = (qf_on - qf_idle)*1e12
    let reverse_pc = (qr_on - qr_idle)*1e12
    let drive_fj = (e_drive_on - e_drive_idle)*1e15
  else
    let forward_pc = qf_on*1e12
    let reverse_pc = qr_on*1e12
    let drive_fj = e_drive_on*1e15
  end

  * net draw of the stage outside its own pulses
  * The armed cycles' charge is taken out of the channel's mean before it is
  * set against the port.
  let pulse_a = 1e-12*(forward_pc - reverse_pc)/(every*rf_period)
  let stage_ua = 1e6*(port_up_a - channel_a + pulse_a)

  print zero_ns on_ns end_ns open_ns window_ns margin_ps forward_pc reverse_pc drive_fj
  print port_up_ua port_dn_ua stage_ua drive_ua comparator_ua sense_uw rf_peak_v
end
.endc

.end
