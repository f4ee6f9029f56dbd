Dinrex power stage bench

.include rf_source.inc

* drive timing
* Pulses start where the unloaded half-sine of rfp rises through vdd.
.param rf_period = {1/rf_freq}
.param edge = 50p
.param pulse_width = 0.8n
.param cross_time = {asin(vdd/amp)/(2*3.14159265*rf_freq)}
.csparam rf_period = {rf_period}
.csparam vdd_level = {vdd}

* tank
xsrc rfp rfn rf_source
xtank rfp rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28

* rail and meters
vvdd vdd 0 {vdd}
vmeter_drv_up vdd vdd_drv_up 0
vmeter_drv_dn vdd vdd_drv_dn 0
vmeter_vmax_up vmax_up vmax_drv_up 0
vmeter_vmax_dn vmax_dn vmax_drv_dn 0

* both halves
xsw_up rfp rfn gate_up vmax_up vdd 0 power_switch
xsw_dn rfn rfp gate_dn vmax_dn vdd 0 power_switch
xdrv_up in_up gate_up vmax_drv_up vdd_drv_up 0 gate_driver
xdrv_dn in_dn gate_dn vmax_drv_dn vdd_drv_dn 0 gate_driver

* pulses every 4th RF cycle
vpulse_up pulse_up 0 pulse(0 {vdd} {cross_time - edge/2} {edge} {edge} {pulse_width - edge} {4*rf_period})
vpulse_dn pulse_dn 0 pulse(0 {vdd} {cross_time + rf_period/2 - edge/2} {edge} {edge} {pulse_width - edge} {4*rf_period})
rin_up pulse_up in_up 3k
rin_dn pulse_dn in_dn 3k

.control
save v(rfp) v(rfn) v(in_up) v(in_dn) v(gate_up) v(gate_dn) v(vmax_up) v(vmax_dn) i(vvdd) i(vmeter_drv_up) i(vmeter_drv_dn) i(vmeter_vmax_up) i(vmeter_vmax_dn)
tran 10p 111n 0 10p

* enabled cycle 12 and idle cycle 14
let period = rf_period
let vhalf = vdd_level/2
let t_on = 12*period
let t_on_end = 13*period
let t_idle = 14*period
let t_idle_end = 15*period

* charge per pulse
let i_rail = i(vvdd)
meas tran q_on integ i_rail from=$&t_on to=$&t_on_end
meas tran q_idle integ i_rail from=$&t_idle to=$&t_idle_end
let charge_pc = (q_on - q_idle)/2*1e12

* driver energy per pulse
let p_drv = v(vmax_up)*i(vmeter_vmax_up) + v(vmax_dn)*i(vmeter_vmax_dn) + vdd_level*(i(vmeter_drv_up) + i(vmeter_drv_dn))
meas tran e_on integ p_drv from=$&t_on to=$&t_on_end
meas tran e_idle integ p_drv from=$&t_idle to=$&t_idle_end
let energy_fj = (e_on - e_idle)/2*1e15

* driver delays
meas tran in_rise when v(in_up)=$&vhalf rise=1 td=$&t_on
meas tran gate_fall when v(gate_up)=$&vhalf fall=1 td=$&t_on
meas tran in_fall when v(in_up)=$&vhalf fall=1 td=$&t_on
meas tran gate_rise when v(gate_up)=$&vhalf rise=1 td=$&t_on
let ton_ps = (gate_fall - in_rise)*1e12
let toff_ps = (gate_rise - in_fall)*1e12

* tank peak
meas tran rf_peak max v(rfp) from=$&t_on to=$&t_idle_end
let rf_peak_v = rf_peak

print charge_pc ton_ps toff_ps energy_fj rf_peak_v
.endc

.end
