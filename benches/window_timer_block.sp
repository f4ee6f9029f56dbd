Dinrex window timer block: lock from the rail, end times and dither

.param rf_freq = 144e6
.param rf_period = {1/rf_freq}
.param start_at = 20n
.param settle = 1u
.param cycles = 200
.csparam rf_period = {rf_period}
.csparam vdd_level = {vdd}
.csparam start_at = {start_at}
.csparam settle = {settle}
.csparam cycles = {cycles}

* rail
vsupply vdd 0 {vdd}

* clock through 1 kOhm with 100 ps edges, rising at the up zero crossing
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {0.5/rf_freq-100p} {1/rf_freq})
rclk clk_src clk_pin 1k
vclkm clk_pin clk 0

* started rises once, as the start-up path hands over
vstarted started_src 0 pwl(0 0 {start_at} 0 {start_at+100p} {vdd})
rstarted started_src started 1k

xdut clk started wend_up wend_dn mark_up vdd 0 window_timer

* each output drives the nMOS gates of the latch and the flags, about 10 fF
vlu wend_up lu 0
vld wend_dn ld 0
vlm mark_up lm 0
xlu 0 lu 0 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xld 0 ld 0 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xlm 0 lm 0 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* vtime starts at the rail
.ic v(xdut.vtime)={vdd}

.control
save clk_pin wend_up wend_dn mark_up xdut.cal_fired xdut.vtime i(vsupply) i(vclkm) i(vlu) i(vld) i(vlm)
let half = vdd_level/2
let half_period = rf_period/2
let t_window = start_at + settle
let tstop = t_window + (cycles + 1)*rf_period
echo "window_timer_block: tran from the rail to lock and over the locked cycles"
tran 10p $&tstop 0 10p

* lock: the last cycle whose calibration ramp fires more than 3 % of half
* the period from clk's fall
echo "window_timer_block: calibration fire against clk's fall in each cycle from started"
let n = 0
let last_out = 0
let total = floor((tstop - start_at)/rf_period) - 1
while n < total
  let t0 = start_at + n*rf_period
  let t_rise = -1
  let t_fall = -1
  let t_fire = -1
  meas tran t_rise when v(clk_pin)=$&half rise=1 from=$&t0
  meas tran t_fall when v(clk_pin)=$&half fall=1 from=$&t_rise
  meas tran t_fire when v(xdut.cal_fired)=$&half rise=1 from=$&t_rise
  if (t_rise < 0) | (t_fall < 0) | (t_fire < 0)
    let last_out = n
  else
    if abs(t_fire - t_fall) > 0.03*half_period
      let last_out = n
    end
  end
  let n = n + 1
end
let lock_ns = (last_out + 1)*rf_period*1e9
let t_probe = tstop - 1n
meas tran vtime_locked find v(xdut.vtime) at=$&t_probe

* end times, mark and calibration fire over the locked cycles
echo "window_timer_block: end times over the locked cycles"
let n = 0
let up_min = 1
let up_max = 0
let up_sum = 0
let dn_min = 1
let dn_max = 0
let dn_sum = 0
let mk_sum = 0
let mk_min = 1
let mk_max = 0
let fire_min = 1
let fire_max = -1
let fire_sum = 0
let missing = 0
while n < cycles
  let t0 = t_window + n*rf_period - 0.2*rf_period
  let t_rise = -1
  let t_fall = -1
  let t_wu = -1
  let t_wd = -1
  let t_mk = -1
  let t_end = -1
  meas tran t_rise when v(clk_pin)=$&half rise=1 from=$&t0
  meas tran t_fall when v(clk_pin)=$&half fall=1 from=$&t_rise
  meas tran t_wu when v(wend_up)=$&half rise=1 from=$&t_rise
  meas tran t_mk when v(mark_up)=$&half rise=1 from=$&t_rise
  meas tran t_wd when v(wend_dn)=$&half rise=1 from=$&t_fall
  meas tran t_end when v(xdut.cal_fired)=$&half rise=1 from=$&t_rise
  if (t_rise < 0) | (t_fall < 0) | (t_wu < 0) | (t_mk < 0) | (t_wd < 0) | (t_end < 0)
    let missing = missing + 1
  else
    let d_up = t_wu - t_rise
    let d_dn = t_wd - t_fall
    let d_fire = t_end - t_fall
    let up_sum = up_sum + d_up
    let dn_sum = dn_sum + d_dn
    let d_mk = t_mk - t_rise
    let mk_sum = mk_sum + d_mk
    let mk_min = min(mk_min, d_mk)
    let mk_max = max(mk_max, d_mk)
    let fire_sum = fire_sum + d_fire
    let up_min = min(up_min, d_up)
    let up_max = max(up_max, d_up)
    let dn_min = min(dn_min, d_dn)
    let dn_max = max(dn_max, d_dn)
    let fire_min = min(fire_min, d_fire)
    let fire_max = max(fire_max, d_fire)
  end
  let n = n + 1
end
if missing > 0
  echo "window_timer_block: an edge is missing in $&missing locked cycles"
  quit 1
end
let cal_offset_ps = fire_sum/cycles*1e12
let cal_spread_ps = (fire_max - fire_min)*1e12
let wend_up_ns = up_sum/cycles*1e9
let wend_dn_ns = dn_sum/cycles*1e9
let mark_ns = mk_sum/cycles*1e9
let wend_up_min_ns = up_min*1e9
let wend_up_max_ns = up_max*1e9
let wend_dn_min_ns = dn_min*1e9
let wend_dn_max_ns = dn_max*1e9
let mark_min_ns = mk_min*1e9
let mark_max_ns = mk_max*1e9
let wend_up_dither_pct = 100*(up_max - up_min)/(up_sum/cycles)
let wend_dn_dither_pct = 100*(dn_max - dn_min)/(dn_sum/cycles)
print lock_ns vtime_locked cal_offset_ps cal_spread_ps
print wend_up_ns wend_up_min_ns wend_up_max_ns wend_up_dither_pct
print wend_dn_ns wend_dn_min_ns wend_dn_max_ns wend_dn_dither_pct
print mark_ns mark_min_ns mark_max_ns

* power from the rail over the locked cycles, and the share that charges the loads
let t_end_window = t_window + cycles*rf_period
meas tran i_rail avg i(vsupply) from=$&t_window to=$&t_end_window
let iload = max(i(vlu), 0) + max(i(vld), 0) + max(i(vlm), 0)
meas tran i_load avg iload from=$&t_window to=$&t_end_window
let power_uw = -i_rail*vdd_level*1e6
let load_uw = i_load*vdd_level*1e6
let own_uw = power_uw - load_uw

* clock pin load: charge into the pin over one rising edge
let t_last = t_window + (cycles - 1)*rf_period
let iclk = max(i(vclkm), 0)
let t_edge = t_last - 0.1n
let t_edge_end = t_last + 1n
meas tran q_clk integ iclk from=$&t_edge to=$&t_edge_end
let clk_ff = q_clk/vdd_level*1e15
print power_uw load_uw own_uw clk_ff
.endc

.end
