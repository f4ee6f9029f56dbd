Dinrex power switch block: leakage held off

.param amp = 1.45
.include rf_source.inc

.param rf_period = {1/rf_freq}
.csparam rf_period = {rf_period}

* tank at a fixed amplitude
xsrc rfp rfn rf_source
xtank rfp rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28 mult=28

* rail, with the switch channels on their own meter
vvdd vdd 0 {vdd}
vchannel out vdd 0

* both halves with each gate tied to its own vmax, so the switches stay off
xsw_up rfp rfn vmax_up vmax_up out started_up vdd 0 power_switch
xsw_dn rfn rfp vmax_dn vmax_dn out started_dn vdd 0 power_switch

.control
save v(rfp) i(vchannel)
echo "power_switch_block: tran over 24 RF cycles"
let t_stop = 24*rf_period
tran 20p $&t_stop 0 20p

* mean channel current over the last 12 cycles, in either direction
let t_start = 12*rf_period
let i_channel = i(vchannel)
meas tran q_channel integ i_channel from=$&t_start to=$&t_stop
let leak_na = abs(1e9*q_channel/(t_stop - t_start))
print leak_na
.endc

.end
