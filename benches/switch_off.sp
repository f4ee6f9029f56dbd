Dinrex power stage held off

.include rf_source.inc

.param rf_period = {1/rf_freq}
.csparam rf_period = {rf_period}

* tank
xsrc rfp rfn rf_source
xtank rfp rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28

* rail
vvdd vdd 0 {vdd}

* both halves with their drivers held low
xsw_up rfp rfn gate_up vmax_up vdd 0 power_switch
xsw_dn rfn rfp gate_dn vmax_dn vdd 0 power_switch
xdrv_up in_up gate_up vmax_up vdd 0 gate_driver
xdrv_dn in_dn gate_dn vmax_dn vdd 0 gate_driver
vhold hold 0 0
rin_up hold in_up 3k
rin_dn hold in_dn 3k

.control
save v(rfp) v(rfn) v(gate_up) v(vmax_up) i(vvdd)
tran 20p 250n 0 20p

* mean rail current over the last 24 cycles
let period = rf_period
let t_start = 12*period
let t_stop = 36*period
let i_rail = i(vvdd)
meas tran q_rail integ i_rail from=$&t_start to=$&t_stop
let delivered_ua = q_rail/(t_stop - t_start)*1e6

* A stage that draws its bias from the rail delivers no current into it
let leak_ua = delivered_ua
if delivered_ua lt 0
  let leak_ua = 0
end
meas tran rf_peak max v(rfp) from=$&t_start to=$&t_stop
let rf_peak_v = rf_peak
print delivered_ua leak_ua rf_peak_v
.endc

.end
