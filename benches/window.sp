Dinrex conduction window at the pulse cap

.include rf_source.inc

.param rf_period = {1/rf_freq}
.csparam rf_period = {rf_period}
.csparam vdd_level = {vdd}

* rail, with the up switch's channel on its own meter
vsupply vdd 0 {vdd}
vswitch out_up vdd 0

* tank and both halves
xsrc rfp rfn rf_source
xtank rfp rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28 mult=28
xsw_up rfp rfn gate_up vmax_up out_up started_up vdd 0 power_switch
xsw_dn rfn rfp gate_dn vmax_dn vdd started_dn vdd 0 power_switch
xdrv_up trip_up armed_up gate_up vmax_up vdd 0 gate_driver
xdrv_dn trip_dn armed_dn gate_dn vmax_dn vdd 0 gate_driver
xcmp_up rfp rfn vmax_up trip_up vdd 0 comparator
xcmp_dn rfn rfp vmax_dn trip_dn vdd 0 comparator
xlat_up rfp rfn trip_up wake vcon wend_up armed_up vend_up vdd 0 delay_latch
xlat_dn rfn rfp trip_dn wake vcon wend_dn armed_dn vend_dn vdd 0 delay_latch
xtimer clk vdd wend_up wend_dn mark_up vdd 0 window_timer
xflags trip_up armed_up gate_up vend_up wend_up mark_up full long vdd 0 pulse_flags
cflags full 0 5f
clong long 0 5f

* clock through 1 kOhm, rising at the open pins' upward zero crossing
bclk clkgen 0 v = {vdd}*(0.5 + 0.5*tanh(24*sin(rf_w*(time - rf_lag))))
rclk clkgen clk 1k

* wake in every second RF cycle, from the zero crossing, through 1 kOhm
* A half arms while its node is low, so wake in cycle 16 enables the up pulse
* of cycle 17, and cycle 18's up half stays idle.
vwake wake_src 0 pulse(0 {vdd} 0 100p 100p {rf_period - 100p} {2*rf_period})
rwake wake_src wake 1k

* VCON at its floor, so the cap ends every pulse
vvcon vcon_src 0 0.5
rvcon vcon_src vcon 10k

* start-up path latched off, as it is once the rail has started, and the
* window timer locked
.include vtime.inc
.ic v(started_up)={vdd} v(started_dn)={vdd} v(xsw_up.enable)=0 v(xsw_dn.enable)=0
.ic v(xtimer.vtime)={preset_vtime}

.control
* Compare the enabled cycle 17 with the idle cycle 18. The currents that only
* charge the switch's own capacitances flow in both, so the differences are
* the pulse's forward and reverse charge.
let t17 = 17*rf_period
let t18 = 18*rf_period
let t19 = 19*rf_period
echo "window: tran over 19 RF cycles"
tran 10p $&t19 0 10p
let iswitch = i(vswitch)
let iforward = iswitch*(iswitch gt 0)
let ireverse = -iswitch*(iswitch lt 0)
meas tran qf_on integ iforward from=$&t17 to=$&t18
meas tran qr_on integ ireverse from=$&t17 to=$&t18
meas tran qf_idle integ iforward from=$&t18 to=$&t19
meas tran qr_idle integ ireverse from=$&t18 to=$&t19
meas tran rf_peak_v max v(rfp) from=$&t17 to=$&t18
let forward_pc = (qf_on - qf_idle)*1e12
let reverse_pc = (qr_on - qr_idle)*1e12
let reverse_pct = 100*reverse_pc/forward_pc

* switch-on time and flags of the enabled pulse
let on = v(gate_up) lt 0.3
meas tran on_time integ on from=$&t17 to=$&t18
let on_ns = on_time*1e9
meas tran full_v find v(full) at=$&t18
meas tran long_v find v(long) at=$&t18
let full_flag = full_v/vdd_level
let long_flag = long_v/vdd_level
print reverse_pct forward_pc reverse_pc on_ns full_flag long_flag rf_peak_v
.endc

.end
