* Charge a cycle against VCON, both halves at the corner's amplitude

.include {root}/benches/rf_source.inc

.param rf_period = {1/rf_freq}
.csparam rf_period = {rf_period}
.csparam rail_v = {rail_v}
.csparam stop_time = {stop_cycles*rf_period}

* rail held at its target, the up switch's channel on its own meter
vrail rail 0 {rail_v}
vswitch out_up rail 0

* tank and both halves, as in the rectifier
xsrc rfp rfn rf_source
xtank rfp rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28 mult=28
xsw_up rfp rfn gate_up vmax_up out_up started rail 0 power_switch
xsw_dn rfn rfp gate_dn vmax_dn rail started_dn rail 0 power_switch
xdrv_up trip_up armed_up gate_up vmax_up rail 0 gate_driver
xdrv_dn trip_dn armed_dn gate_dn vmax_dn rail 0 gate_driver
xcmp_up rfp rfn vmax_up trip_up rail 0 comparator
xcmp_dn rfn rfp vmax_dn trip_dn rail 0 comparator
xlat_up rfp rfn trip_up wake vcon wend_up armed_up vend_up rail 0 delay_latch
xlat_dn rfn rfp trip_dn wake vcon wend_dn armed_dn vend_dn rail 0 delay_latch
xtimer clk rail wend_up wend_dn mark_up rail 0 window_timer
xflags trip_up armed_up gate_up vend_up wend_up mark_up full long rail 0 pulse_flags
cflags full 0 5f
clong long 0 5f

* clock through 1 kOhm, rising at the open pins' upward zero crossing
bclk clkgen 0 v = {rail_v}*(0.5 + 0.5*tanh(24*sin(rf_w*(time - rf_lag))))
rclk clkgen clk 1k

* wake high for cycles 0 to {on_cycles}, then low, through 1 kOhm
vwake wake_src 0 pwl(0 {rail_v} {on_cycles*rf_period} {rail_v} {on_cycles*rf_period + 100p} 0)
rwake wake_src wake 1k

* VCON stepped through its levels
vvcon vcon_src 0 pwl({vcon_pwl})
rvcon vcon_src vcon 10k

* start-up path latched off, window timer locked
.include {root}/benches/vtime.inc
.ic v(started)={rail_v} v(started_dn)={rail_v} v(xsw_up.enable)=0 v(xsw_dn.enable)=0
.ic v(xtimer.vtime)={preset_vtime}

.control
set num_threads=1
tran 10p $&stop_time 0 10p
let i_rail = i(vrail)
let i_up = i(vswitch)
let fwd_up = i_up*(i_up gt 0)
let rev_up = -i_up*(i_up lt 0)
let on_up = v(gate_up) lt 0.3
wrdata charge_cycles.txt i_rail fwd_up rev_up on_up v(full) v(long) v(trip_up) v(rfp)
.endc
