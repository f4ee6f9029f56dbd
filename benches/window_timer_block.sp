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
let half = vdd_level/2
let t_window = start_at + settle
let tstop = t_window + (cycles + 1)*rf_period
echo "window_timer_block: tran to lock and over the locked cycles"
tran 10p $&tstop 0 10p

* lock: the loop's first up step, which ends the coarse steps
let t_up = -1
meas tran t_up when v(xdut.coarse)=$&half fall=1 from=$&start_at
if t_up < 0
  echo "window_timer_block: the loop never stepped up"
  quit 1
end
let lock_ns = (t_up - start_at)*1e9
meas tran vtime_lock find v(xdut.vtime) at=$&t_up

* each locked cycle: end, mark and calibration times, resets and falls
let n = 0
let up_min = 1 
let up_max = 0
let up_sum = 0
let dn_min = 1
let dn_max = 0
let dn_sum = 0
let mk_min = 1
let mk_max = 0
let mk_sum = 0
let cal_min = 1
let cal_max = 0
let race_min = 1
let fall_max = 0
while n < cycles
  let t0 = t_window + n*rf_period - 0.2*rf_period
  let t_rise = -1
  let t_fall = -1
  let t_wu = -1
  let t_wd = -1
  let t_mk = -1
  let t_cal = -1
  let t_reset = -1
  let t_wuf = -1
  let t_wdf = -1
  meas tran t_rise when v(clk_pin)=$&half rise=1 from=$&t0
  meas tran t_fall when v(clk_pin)=$&half fall=1 from=$&t_rise
  meas tran t_wu when v(wend_up)=$&half rise=1 from=$&t_rise
  meas tran t_mk when v(mark_up)=$&half rise=1 from=$&t_rise
  meas tran t_wd when v(wend_dn)=$&half rise=1 from=$&t_fall
  meas tran t_cal when v(xdut.fired)=$&half rise=1 from=$&t_rise
  meas tran t_reset when v(xdut.fired)=$&half fall=1 from=$&t_cal
  meas tran t_wuf when v(wend_up)=$&half fall=1 from=$&t_fall
  meas tran t_wdf when v(wend_dn)=$&half fall=1 from=$&t_fall
  if (t_rise < 0) | (t_fall < 0) | (t_wu < 0) | (t_mk < 0) | (t_wd < 0) | (t_cal < 0) | (t_reset < 0) | (t_wuf < 0)
    echo "window_timer_block: an edge is missing in a locked cycle"
    quit 1
  end
  let d_up = t_wu - t_rise
  let d_dn = t_wd - t_fall
  let d_mk = t_mk - t_rise
  let d_cal = t_cal - t_rise
  let d_race = t_reset - t_fall
  let d_fall = t_wuf - t_fall
  let up_sum = up_sum + d_up
  let dn_sum = dn_sum + d_dn
  let mk_sum = mk_sum + d_mk
  if d_up < up_min
    let up_min = d_up
  end
  if d_up > up_max
    let up_max = d_up
  end
  if d_dn < dn_min
    let dn_min = d_dn
  end
  if d_dn > dn_max
    let dn_max = d_dn
  end
  if d_mk < mk_min
    let mk_min = d_mk
  end
  if d_mk > mk_max
    let mk_max = d_mk
  end
  if d_cal < cal_min
    let cal_min = d_cal
  end
  if d_cal > cal_max
    let cal_max = d_cal
  end
  if d_race < race_min
    let race_min = d_race
  end
  if d_fall > fall_max
    let fall_max = d_fall
  end
  let n = n + 1
end

* end times against their targets, dither over the locked cycles
let wend_up_ns = up_sum/cycles*1e9
let wend_dn_ns = dn_sum/cycles*1e9
let mark_ns = mk_sum/cycles*1e9
let wend_up_err_ps = max(abs(up_max - 1.8n), abs(up_min - 1.8n))*1e12
let wend_dn_err_ps = max(abs(dn_max - 1.8n), abs(dn_min - 1.8n))*1e12
let wend_up_dither_pct = 100*(up_max - up_min)/(up_sum/cycles)
let wend_dn_dither_pct = 100*(dn_max - dn_min)/(dn_sum/cycles)
let mark_dither_pct = 100*(mk_max - mk_min)/(mk_sum/cycles)
let half_period = rf_period/2
let cal_err_pct = 100*max(abs(cal_max - half_period), abs(cal_min - half_period))/half_period
let cal_min_ns = cal_min*1e9
let cal_max_ns = cal_max*1e9
let race_margin_ps = race_min*1e12
let wend_fall_ns = fall_max*1e9
print lock_ns vtime_lock wend_up_ns wend_dn_ns mark_ns wend_up_err_ps wend_dn_err_ps
print wend_up_dither_pct wend_dn_dither_pct mark_dither_pct cal_err_pct cal_min_ns cal_max_ns
print race_margin_ps wend_fall_ns

* rise time of each output in the last cycle
let t_last = t_window + (cycles - 1)*rf_period
let lo = 0.1*vdd_level
let hi = 0.9*vdd_level
meas tran tu10 when v(wend_up)=$&lo rise=1 from=$&t_last
meas tran tu90 when v(wend_up)=$&hi rise=1 from=$&t_last
meas tran td10 when v(wend_dn)=$&lo rise=1 from=$&t_last
meas tran td90 when v(wend_dn)=$&hi rise=1 from=$&t_last
meas tran tm10 when v(mark_up)=$&lo rise=1 from=$&t_last
meas tran tm90 when v(mark_up)=$&hi rise=1 from=$&t_last
let wend_up_rise_ps = (tu90 - tu10)*1e12
let wend_dn_rise_ps = (td90 - td10)*1e12
let mark_rise_ps = (tm90 - tm10)*1e12
print wend_up_rise_ps wend_dn_rise_ps mark_rise_ps

* power from the rail over the locked cycles, and the share that charges the loads
let t_end = t_window + cycles*rf_period
meas tran i_rail avg i(vsupply) from=$&t_window to=$&t_end
let iload = max(i(vlu), 0) + max(i(vld), 0) + max(i(vlm), 0)
meas tran i_load avg iload from=$&t_window to=$&t_end
let power_uw = -i_rail*vdd_level*1e6
let load_uw = i_load*vdd_level*1e6
let own_uw = power_uw - load_uw

* clock pin load: charge into the pin over one rising edge
let iclk = max(i(vclkm), 0)
let t_edge = t_last - 0.1n
let t_edge_end = t_last + 1n
meas tran q_clk integ iclk from=$&t_edge to=$&t_edge_end
let clk_ff = q_clk/vdd_level*1e15
print power_uw load_uw own_uw clk_ff
.endc

.end
