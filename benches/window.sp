Conduction window testbench

.include rf_source.inc

.param rf_period = {1/144e6}
.csparam rf_period = {rf_period}

* supplies
vsupply vdd 0 {vdd}
vcontrol vdd vdd_ctl 0

* tank and power stage
xsrc rfp rfn rf_source
xtank rfp rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28
xsw_up rfp rfn gate_up vmax_up vdd_up 0 power_switch
xsw_dn rfn rfp gate_dn vmax_dn vdd 0 power_switch
vswitch vdd_up vdd 0
cdecouple vdd 0 1n
vsense rfp rfp_sense 0

* drivers, the down side held off
xdrv_up pulse_up gate_up vmax_up vdd 0 gate_driver
xdrv_dn 0 gate_dn vmax_dn vdd 0 gate_driver

* wake in every fourth RF cycle
vwake wake_src 0 pulse(0 {vdd} {4*rf_period-50p} 100p 100p {rf_period-100p} {4*rf_period})
rwake wake_src wake 1k

* VCON at its floor
vvcon vcon_src 0 0.5
rvcon vcon_src vcon 10k

* up comparator and latch
xcmp rfp_sense wake set_up vdd_ctl 0 comparator
xlat set_up vcon pulse_up full long vdd_ctl 0 delay_latch
cfull full 0 2f
clong long 0 2f

.control
* integrate the up switch current over the enabled cycle at the 16th RF period
let t0 = 16*rf_period
let t1 = 17*rf_period
let tstop = 17*rf_period
echo "window: tran"
tran 10p $&tstop 0 10p
let iswitch = i(vswitch)
let iforward = iswitch*(iswitch gt 0)
let ireverse = -iswitch*(iswitch lt 0)
meas tran qforward integ iforward from=$&t0 to=$&t1 > /dev/null
meas tran qreverse integ ireverse from=$&t0 to=$&t1 > /dev/null
meas tran rf_peak_v max v(rfp) from=$&t0 to=$&t1 > /dev/null
let forward_pc = qforward*1e12
let reverse_pc = qreverse*1e12
let reverse_pct = 100*qreverse/qforward
print reverse_pct forward_pc reverse_pc rf_peak_v
.endc

.end
