Dinrex power stage held off

.include rf_source.inc

.param rf_period = {1/rf_freq}
.csparam rf_period = {rf_period}

* tank
xsrc rfp rfn rf_source
xtank rfp rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28 mult=28

* rail, with the switch channels on their own meter
vvdd vdd 0 {vdd}
vchannel out vdd 0

* both halves, never armed
xsw_up rfp rfn gate_up vmax_up out started_up vdd 0 power_switch
xsw_dn rfn rfp gate_dn vmax_dn out started_dn vdd 0 power_switch
xdrv_up trip_up hold gate_up vmax_up vdd 0 gate_driver
xdrv_dn trip_dn hold gate_dn vmax_dn vdd 0 gate_driver
xcmp_up rfp rfn vmax_up trip_up vdd 0 comparator
xcmp_dn rfn rfp vmax_dn trip_dn vdd 0 comparator
vhold hold_src 0 0
rhold hold_src hold 3k

* start-up path latched off, as it is once the rail has started
.ic v(started_up)={vdd} v(started_dn)={vdd} v(xsw_up.enable)=0 v(xsw_dn.enable)=0

.control
save v(rfp) v(rfn) v(gate_up) v(vmax_up) i(vvdd) i(vchannel)
echo "switch_off: tran over 36 RF cycles"
tran 20p 250n 0 20p

* mean currents over the last 24 cycles
let t_start = 12*rf_period
let t_stop = 36*rf_period
let i_channel = i(vchannel)
let i_rail = i(vvdd)
meas tran q_channel integ i_channel from=$&t_start to=$&t_stop
meas tran q_rail integ i_rail from=$&t_start to=$&t_stop
meas tran rf_peak_v max v(rfp) from=$&t_start to=$&t_stop

* Either direction of channel current is a loss of control, so its size is
* the figure. The stage's own draw from the rail is printed beside it.
let channel_ua = 1e6*q_channel/(t_stop - t_start)
let leak_ua = abs(channel_ua)
let stage_draw_ua = -1e6*q_rail/(t_stop - t_start)
print leak_ua channel_ua stage_draw_ua rf_peak_v
.endc

.end
